import gdstk

from devices import ROOT, Block, label, rect, schematic, via
from kit_wiring import PLATE, capacitor, contact_up, resistor, stack

COLLAR = 3.0    # Metal5 above the straight plates, where vss_buf lands from Metal4
GAP = 1.8       # between stacked MIMs, so that the TopMetal1 plates keep 1.64 um apart
PAD = 2.3       # resistor head pads
TAB = 10.0      # Metal5 tab at the edge
TRUNK_ROOM = 7.0   # left of the damping resistor, where the core's vss trunk comes down
TRUNK_LANDING = 3.0   # left end of the damping heads, under the core's vdd trunk
LINK = 12.0     # TopMetal1 links between stacked plates, under the 30 um slit width
LEAD = 10.0     # vdd lead out of the top straight plate


def sizes_of(devices, prefix):
    found = [size for name, size in sorted(devices.items()) if name.startswith(prefix)]
    if not found or any((size["w"], size["l"]) != (found[0]["w"], found[0]["l"]) for size in found):
        raise ValueError(f"dewal_decap: the {prefix} plates are missing or differ in size")
    return found


def column(library, cell, plates, x, top):
    """MIMs stacked down from top with their TopMetal1 plates linked; returns the plates and the lowest MIM edge."""
    placed = []
    for size in plates:
        placed.append(capacitor(library, cell, size, x, top - size["l"] * 1e6))
        top = placed[-1].mim[1] - GAP
    for upper, lower in zip(placed, placed[1:]):
        x0, x1 = upper.topmetal1[0], upper.topmetal1[2]
        for share in (1, 3, 5):
            middle = x0 + (x1 - x0) * share / 6
            rect(cell, "TopMetal1", middle - LINK / 2, lower.topmetal1[3] - 0.5, middle + LINK / 2,
                 upper.topmetal1[1] + 0.5)
    return placed, placed[-1].mim[1]


def widths():
    """Widths of the damping and the straight section's Metal5 sheets, from the schematic."""
    devices = schematic(ROOT / "ip" / "dewal_decap.spice")
    return tuple(sizes_of(devices, prefix)[0]["w"] * 1e6 + 2 * PLATE for prefix in ("XCd", "XCm"))


def draw(library, left_x, right_x, drop):
    """The damping section starts at left_x and the straight section at right_x, each as wide as its MIMs.

    The straight section's top is y = 0 and the damping section's top lies drop below it.
    """
    devices = schematic(ROOT / "ip" / "dewal_decap.spice")
    cell = gdstk.Cell("dewal_decap")
    library.add(cell)
    damping_width, straight_width = widths()
    left = (left_x, left_x + damping_width)
    right = (right_x, right_x + straight_width)

    # STRAIGHT SECTION
    straight, straight_bottom = column(library, cell, sizes_of(devices, "XCm"), right[0] + PLATE,
                                       -COLLAR - PLATE)
    straight_sheet = rect(cell, "Metal5", right[0], straight_bottom - PLATE, right[1], 0.0)
    collar = (right[0], -COLLAR, right[1], 0.0)
    via(cell, "Metal4", "Metal5", *collar)
    plate = straight[0].topmetal1
    vdd = rect(cell, "TopMetal1", plate[2] - 3.0, plate[3] - LEAD, right[1], plate[3])

    # DAMPING RESISTORS
    # The XRd instances lie one under another, and neighbours share a strap over heads of one net,
    # so the straps run vdd, mid, vdd down the stack. The core's vdd trunk comes down on Metal5
    # over the heads' left end, where the mid straps stay on Metal2.
    dampers = sizes_of(devices, "XRd")
    probe = resistor(library, None, "rppd", dampers[0], 0, 0)
    x = left[0] + TRUNK_ROOM
    if x + probe.box[2] > left[1]:
        raise RuntimeError("dewal_decap: XRd is wider than the damping section")
    pitch = probe.heads[1][1] - probe.heads[0][3] + PAD
    y = -drop - probe.heads[1][1] - PAD
    straps = {"vdd": [], "mid": []}
    for index, size in enumerate(dampers):
        lower, upper = resistor(library, cell, "rppd", size, x, y - index * pitch).heads
        contact_up(cell, upper, "Metal2")
        contact_up(cell, lower, "Metal2")
        if index == 0:
            straps["vdd"].append(stack(cell, "Metal2", "Metal5", (upper[0], upper[1], upper[2], upper[1] + PAD)))
        box = (lower[0], lower[3] - PAD, lower[2], lower[3])
        if index % 2:
            straps["vdd"].append(stack(cell, "Metal2", "Metal5", box))
        else:
            rect(cell, "Metal2", *box)
            straps["mid"].append(stack(cell, "Metal2", "TopMetal1", (box[0] + TRUNK_LANDING, *box[1:])))
    supply = min(straps["vdd"], key=lambda box: box[1])
    middle = straps["mid"][0]

    # DAMPING SECTION
    sheet_top = min(box[1] for box in straps["vdd"] + straps["mid"]) - 1.0
    damping, damping_bottom = column(library, cell, sizes_of(devices, "XCd"), left[0] + PLATE, sheet_top - PLATE)
    rect(cell, "Metal5", left[0], damping_bottom - PLATE, left[1], sheet_top)
    plate = damping[0].topmetal1
    rect(cell, "TopMetal1", middle[0], plate[3] - 3.0, middle[2], middle[3])

    # VSS AND VSS_BUF
    # The damping sheet returns to vss, where the core's trunk lands on it left of the resistor.
    landing = stack(cell, "Metal3", "Metal5", (left[0] + 1.0, damping_bottom - PLATE, left[0] + 5.0, sheet_top))
    edge = (right[1] - TAB, straight_sheet[1], right[1], straight_sheet[1] + TAB)

    # PINS
    pins = {"vdd": ("TopMetal1", vdd), "vss_buf": ("Metal4", collar)}
    for name, (layer, box) in pins.items():
        label(cell, layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    pins["vdd@damping"] = ("Metal5", supply)
    pins["vss_buf@edge"] = ("Metal5", edge)
    pins["vss_buf@sheet"] = ("Metal5", straight_sheet)
    pins["vss@damping"] = ("Metal3", landing)
    return Block(cell, pins)
