import math

import gdstk

import devices
from devices import CUT, Block, boxes, kit_cell, label, rect, um

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}

# Mirror units left to right, so that Pa and Pb each sit symmetric about the row's centre
MIRROR = ["Pb1", "P41", "Pa1", "P11", "P42", "Pa2", "P43", "Pb2"]

RISER = 0.26        # Metal1 out of a source or drain strip
TRACK = 0.3         # Metal2 track height
PITCH = 0.6         # Metal2 track pitch
BAR = 0.33          # gate bar centre beyond the active edge
TRUNK = 1.0         # Metal3 trunk width
PIN = 2.0           # Metal3 pin width
LEAD = 1.8          # TopMetal1 lead from a top plate
STRAP = 3.0         # supply strap height
GAP = 6.0           # between cap columns
ROW_GAP = 5.0       # between cap rows, room for the vb1 lead

# left trunks, ending in the pins
X_VCAS, X_VB1 = 2.0, 5.5

# Metal2 tracks under the bottom row
Y_BOTTOM = {"vcas": 3.6, "vsf": 4.2, "vbn": 4.8, "start": 5.4}


# SHAPES
def cut(cell, layer, x, y):
    size = CUT[layer][0] if layer in CUT else 0.16
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top, pad=0.4):
    """Single cuts at (x, y) from metal bottom to metal top, with pads on the metals between."""
    metals = devices.METALS
    for level in range(metals.index(bottom), metals.index(top)):
        cut(cell, ("Via1", "Via2", "Via3", "Via4")[level], x, y)
        if level > metals.index(bottom):
            rect(cell, metals[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def track(cell, y, *xs):
    return rect(cell, "Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def trunk(cell, x, y0, y1, width=TRUNK):
    """A Metal3 trunk over y0..y1 with room for a Via2 at each end; one from y = 0 stops at the edge."""
    return rect(cell, "Metal3", x - width / 2, max(0.0, y0 - 0.2), x + width / 2, y1 + 0.2)


def tap(cell, library, kind, x0, x1, y):
    """A kit tap strip turned to lie along x, 1 um tall from y."""
    length = math.floor(x1 - x0)
    kit = kit_cell(library, kind, w="1u", l=f"{length}u")
    cell.add(gdstk.Reference(kit, (x0 + length, y), rotation=math.pi / 2))


# DEVICES
class Mos:
    """A placed kit MOS: its active box, strip centres and gate fingers in block coordinates."""

    def __init__(self, cell, kit, x, y):
        cell.add(gdstk.Reference(kit, (x, y)))
        x0, y0, x1, y1 = max(boxes(kit, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.x0, self.y0, self.x1, self.y1 = x + x0, y + y0, x + x1, y + y1
        height = y1 - y0
        self.strips = sorted({round(x + (a + c) / 2, 3) for a, b, c, d in boxes(kit, "Metal1") if d - b == height})
        self.fingers = sorted({(x + a, x + c) for a, b, c, d in boxes(kit, "GatPoly") if d - b > height})

    def edge(self, side):
        return self.y1 if side > 0 else self.y0

    @property
    def gate(self):
        return (self.fingers[0][0] + self.fingers[0][1]) / 2


def riser(cell, part, index, side, y, cuts=True):
    """Metal1 from a strip out of the active on one side (+1 up, -1 down) to y, with a Via1 there."""
    xc = part.strips[index]
    end = y + side * 0.145 if cuts else y
    rect(cell, "Metal1", xc - RISER / 2, part.edge(side), xc + RISER / 2, end)
    if cuts:
        cut(cell, "Via1", xc, y)
    return xc


def gate_bar(cell, parts, side, tied=()):
    """Contacted poly bar across the gate ends of parts on one side; returns its centre y.

    tied lists (part, strip index) pairs whose strip joins the bar, for diodes and dummies.
    """
    edge = parts[0].edge(side)
    y = edge + side * BAR
    left = min(part.fingers[0][0] for part in parts)
    right = max(part.fingers[-1][1] for part in parts)
    middle, half = (left + right) / 2, max((right - left) / 2, 0.2)
    x0, x1 = middle - half, middle + half
    rect(cell, "GatPoly", x0, edge + side * 0.18, x1, edge + side * 0.48)

    count = int((x1 - x0 + 0.04) // 0.34)
    first = middle - (count * 0.34 - 0.18) / 2 + 0.08
    for i in range(count):
        cut(cell, "Cont", first + i * 0.34, y)

    for part, index in tied:
        xc = part.strips[index]
        rect(cell, "Metal1", xc - 0.08, edge, xc + 0.08, y)
        x0, x1 = min(x0, xc - 0.08), max(x1, xc + 0.08)
    rect(cell, "Metal1", x0, y - 0.13, x1, y + 0.13)
    return y


def resistor(cell, kit, x, y):
    """A kit resistor at x with its top pad centred on y; returns its bottom and top pad boxes."""
    pads = sorted(boxes(kit, "Metal1"), key=lambda box: box[1])
    shift = y - (pads[-1][1] + pads[-1][3]) / 2
    cell.add(gdstk.Reference(kit, (x, shift)))
    return [(a + x, b + shift, c + x, d + shift) for a, b, c, d in (pads[0], pads[-1])]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# BLOCK
def draw(library, plan):
    parts = devices.schematic(devices.ROOT / "ip" / "dewal_bias.spice")

    def kit(name):
        part = parts["X" + name]
        params = {"w": um(part["w"]), "l": um(part["l"])}
        if "ng" in part:
            params["ng"] = str(int(part["ng"]))
        if part["model"] == "rppd":
            params["b"] = "0"
        return kit_cell(library, PCELL[part["model"]], **params)

    units = [name[1:] for name in parts if parts[name]["model"] == "sg13_lv_pmos" and name != "XMs1"]
    if sorted(units) != sorted(MIRROR) or len({kit(name).name for name in units}) != 1:
        raise ValueError(f"dewal_bias: mirror units {units} do not match the drawn row {MIRROR}")
    pairs = sorted(name[1:] for name in parts if name.startswith("XMb"))
    if len({kit(name).name for name in pairs + ["Ma"]}) != 1:
        raise ValueError("dewal_bias: Ma and Mb differ in size, so they no longer form one group")

    cell = library.new_cell("dewal_bias")
    unit = kit("Pa1")
    unit_width, unit_height = max((b[2], b[3]) for b in boxes(unit, "Activ"))

    # OUTLINE
    # The caps set the block's height, and the mirror row its transistor area.
    caps = {name: max(boxes(kit(name), "MIM")) for name in ("Cbn", "Csf", "Ccas", "Cb1")}
    y_caps = {"Cbn": 8.0, "Csf": 8.0}     # room below for the pin drops
    y_caps["Ccas"] = y_caps["Cb1"] = 8.0 + max(caps["Cbn"][3], caps["Csf"][3]) + ROW_GAP
    y_vdd = y_caps["Ccas"] + max(caps["Ccas"][3], caps["Cb1"][3]) + 0.9
    height = y_vdd + STRAP

    # PMOS MIRROR
    y_mirror = y_vdd - 4 * PITCH - unit_height
    row = {}
    x = X_VB1 + 3.5
    for name in ["dummy_left"] + MIRROR + ["dummy_right"]:
        row[name] = Mos(cell, unit, x, y_mirror)
        x += unit_width + 1.0
    start_diode = Mos(cell, kit("Ms1"), x, y_mirror)
    x_start, x_vbn = start_diode.gate, start_diode.x1 + 0.8
    x_vsf = x_vbn + 2.3
    area = x_vsf + 2.4
    x_caps = {"Cbn": area + 3.6, "Ccas": area + 3.6}
    x_caps["Csf"] = x_caps["Cbn"] + caps["Cbn"][2] + GAP
    x_caps["Cb1"] = x_caps["Ccas"] + caps["Ccas"][2] + GAP
    pin_bn, pin_sf = x_caps["Cbn"] + 5.0, x_caps["Csf"] + 5.0
    top = row["Pa1"].y1
    y_vgn, y_vb1, y_vbn = top + PITCH, top + 2 * PITCH, top + 3 * PITCH

    # vbp gate bar, Pb diodes
    y_vbp = gate_bar(cell, [row[name] for name in MIRROR], -1,
                     tied=[(row[name], index) for name in ("Pb1", "Pb2") for index in (1, 3)])
    rect(cell, "Metal2", row["Pb1"].fingers[0][0], y_vbp - 0.13, row["Pb2"].fingers[-1][1], y_vbp + 0.13)
    for name in MIRROR:
        for x0, x1 in row[name].fingers:
            cut(cell, "Via1", (x0 + x1) / 2, y_vbp)

    # dummies on vdd
    for name in ("dummy_left", "dummy_right"):
        gate_bar(cell, [row[name]], -1, tied=[(row[name], index) for index in range(len(row[name].strips))])
        for index in range(len(row[name].strips)):
            riser(cell, row[name], index, +1, y_vdd + 0.1, cuts=False)

    # sources and drains
    drains = {y_vgn: [], y_vb1: [], y_vbn: []}
    for name in MIRROR:
        y = {"a": y_vgn, "1": y_vb1, "4": y_vbn}.get(name[1])
        for index in range(len(row[name].strips)):
            if index % 2 == 0:
                riser(cell, row[name], index, +1, y_vdd + 0.1, cuts=False)
            elif y:
                drains[y].append(riser(cell, row[name], index, +1, y))

    # start-up diode
    y_start = gate_bar(cell, [start_diode], -1, tied=[(start_diode, 1)])
    riser(cell, start_diode, 0, +1, y_vdd + 0.1, cuts=False)
    stack(cell, x_start, y_start, "Metal1", "Metal3")

    # well and ntap
    well_left, well_right = row["dummy_left"].x0 - 0.8, start_diode.x1 + 0.5
    tap(cell, library, "ntap1", well_left + 0.4, well_right - 0.4, y_vdd + 0.6)
    rect(cell, "NWell", well_left, y_mirror - 0.9, well_right, y_vdd + 1.9)

    # BETA MULTIPLIER PAIR
    pair = kit("Ma")
    pair_width, pair_height = max((b[2], b[3]) for b in boxes(pair, "Activ"))
    cascode_height = max(b[3] for b in boxes(kit("Mca"), "Activ"))
    y_pair = y_mirror - 1.4 - cascode_height - 1.2 - 4 * PITCH - pair_height
    half = len(pairs) // 2
    x = (row["dummy_left"].x0 + row["dummy_right"].x1 - pair_width) / 2 - (half + 1) * 1.5
    x_vss, x_vgn = x - 3.5, x - 2.0
    group = {}
    for name in ["dummy_left"] + pairs[:half] + ["Ma"] + pairs[half:] + ["dummy_right"]:
        group[name] = Mos(cell, pair, x, y_pair)
        x += 1.5
    startup = Mos(cell, kit("Ms3"), x + 1.0, y_pair)
    x_vbp = startup.x1 + 1.7
    ma = group["Ma"]
    y_sb, y_bp, y_ss, y_gn = (ma.y1 + PITCH * k for k in (1, 2, 3, 4))

    y_gate = gate_bar(cell, [group[name] for name in pairs + ["Ma"]], -1)
    for name in ("dummy_left", "dummy_right"):
        gate_bar(cell, [group[name]], -1, tied=[(group[name], 0), (group[name], 1)])
        riser(cell, group[name], 0, +1, y_ss)
        riser(cell, group[name], 1, +1, y_ss)
    for name in pairs:
        riser(cell, group[name], 0, +1, y_sb)
        riser(cell, group[name], 1, +1, y_bp)
    riser(cell, ma, 0, +1, y_ss)

    # cascode above Ma
    cascode = Mos(cell, kit("Mca"), ma.x0, y_gn + 2 * PITCH)
    rect(cell, "Metal1", ma.strips[1] - RISER / 2, ma.y1, ma.strips[1] + RISER / 2, cascode.y0)
    riser(cell, cascode, 0, -1, y_gn)
    y_vcas = gate_bar(cell, [cascode], +1)
    stack(cell, cascode.gate, y_vcas, "Metal1", "Metal2")
    track(cell, y_vcas, X_VCAS, cascode.gate)

    # start-up switch
    riser(cell, startup, 1, +1, y_bp)
    riser(cell, startup, 0, +1, y_gn)
    y_kick = gate_bar(cell, [startup], -1)
    stack(cell, startup.gate, y_kick, "Metal1", "Metal2")
    track(cell, y_kick, startup.gate, x_start)

    # R_b and substrate tie
    x_rb = x_vbp + 2.0
    bottom, top_pad = resistor(cell, kit("Rb"), x_rb, y_sb)
    cut(cell, "Via1", centre(top_pad)[0], y_sb)
    y_tie = y_gate - 2.5
    tap(cell, library, "ptap1", x_vss - 0.5, x_rb - 1.0, y_tie)
    rect(cell, "Metal1", x_rb - 1.7, bottom[1], bottom[2], bottom[3])
    rect(cell, "Metal1", x_rb - 1.7, bottom[1], x_rb - 1.4, y_tie + 0.9)
    stack(cell, x_vss, y_tie + 0.5, "Metal1", "Metal3")

    # group tracks
    track(cell, y_sb, group[pairs[0]].strips[0], centre(top_pad)[0])
    track(cell, y_bp, group[pairs[0]].strips[1], x_vbp)
    track(cell, y_ss, x_vss, group["dummy_right"].strips[1])
    track(cell, y_gn, x_vgn, startup.strips[0])
    x_gate = group[pairs[0]].fingers[0][0] + 0.2
    stack(cell, x_gate, y_gate, "Metal1", "Metal2")
    track(cell, y_gate, x_vgn, x_gate)

    # RESISTORS FROM VDD
    pads = {}
    for name, x in (("Rcs", X_VCAS), ("Rfs", x_vsf)):
        width = parts["X" + name]["w"] * 1e6
        pads[name] = resistor(cell, kit(name), x - width / 2, y_vdd + 0.25)[0]
        stack(cell, x, centre(pads[name])[1], "Metal1", "Metal3")

    # BOTTOM ROW
    # M4r and the sinks hang below their gate bar, so sources reach the vss strap straight down.
    # The vb1 replica is drawn beside M1 in dewal_input.
    bottom_row = ("M4r", "Mcs", "Mfs", "Ms2")
    y_replica = max(Y_BOTTOM.values()) + 1.0 + max(parts["X" + name]["w"] for name in bottom_row) * 1e6

    def hang(name, x):
        return Mos(cell, kit(name), x, y_replica - parts["X" + name]["w"] * 1e6)

    # vbn sinks and M4r
    sinks = {name: hang(name, x_start - 12.0 + 1.5 * k) for k, name in enumerate(("M4r", "Mcs", "Mfs", "Ms2"))}
    for sink in sinks.values():
        riser(cell, sink, 0, -1, STRAP - 0.5, cuts=False)
    y_sink = gate_bar(cell, list(sinks.values()), +1, tied=[(sinks["M4r"], 1)])
    stack(cell, sinks["Ms2"].gate, y_sink, "Metal1", "Metal2")
    track(cell, y_sink, sinks["Ms2"].gate, x_vbn)
    for name, net, far in (("Mcs", "vcas", X_VCAS), ("Mfs", "vsf", pin_sf), ("Ms2", "start", x_start)):
        track(cell, Y_BOTTOM[net], riser(cell, sinks[name], 1, -1, Y_BOTTOM[net]), far)
    track(cell, Y_BOTTOM["vbn"], x_vbn, pin_bn)

    # DECOUPLING
    plates = {}
    for name in caps:
        capacitor = kit(name)
        cell.add(gdstk.Reference(capacitor, (x_caps[name], y_caps[name])))
        x0, y0, x1, y1 = boxes(capacitor, "TopMetal1")[0]
        plates[name] = (x_caps[name] + x0, y_caps[name] + y0, x_caps[name] + x1, y_caps[name] + y1)
    right = max(plate[2] for plate in plates.values()) + 1.0

    # bottom plates to vss
    sheet = x_caps["Cbn"] - 0.6
    rect(cell, "Metal5", sheet, y_caps["Cbn"] - 0.6, right - 0.4, y_vdd - 0.3)
    for x0, x1 in ((sheet, pin_bn - 2.0), (pin_bn + 2.0, pin_sf - 2.0), (pin_sf + 2.0, right - 0.4)):
        devices.via(cell, "Metal4", "Metal5", x0, 0.3, x1, STRAP - 0.3)
        rect(cell, "Metal5", x0, 0.3, x1, y_caps["Cbn"] - 0.6)

    # top plates to their nets
    for name, xc, net in (("Cbn", pin_bn, "vbn"), ("Csf", pin_sf, "vsf")):
        devices.via(cell, "Metal3", "TopMetal1", xc - PIN / 2, 4.3, xc + PIN / 2, 6.3)
        rect(cell, "TopMetal1", xc - PIN / 2, 4.3, xc + PIN / 2, plates[name][1] + 0.5)
        trunk(cell, xc, 0.0, 6.1, PIN)
        cut(cell, "Via2", xc, Y_BOTTOM[net])
    y_lead = (max(plates["Cbn"][3], plates["Csf"][3]) + min(plates["Ccas"][1], plates["Cb1"][1]) - LEAD) / 2
    x_lead = x_caps["Cb1"] + 5.0
    rect(cell, "TopMetal1", X_VB1 - PIN / 2, y_lead, x_lead + PIN / 2, y_lead + LEAD)
    rect(cell, "TopMetal1", x_lead - PIN / 2, y_lead, x_lead + PIN / 2, plates["Cb1"][1] + 0.5)
    devices.via(cell, "Metal3", "TopMetal1", X_VB1 - PIN / 2, y_lead, X_VB1 + PIN / 2, y_lead + LEAD)
    y_lead = y_caps["Ccas"] + 10.0
    rect(cell, "TopMetal1", X_VCAS - PIN / 2, y_lead, plates["Ccas"][0] + 0.5, y_lead + PIN)
    devices.via(cell, "Metal3", "TopMetal1", X_VCAS - PIN / 2, y_lead, X_VCAS + PIN / 2, y_lead + PIN)

    # TRUNKS
    y_rfs = centre(pads["Rfs"])[1]
    y_rcs = centre(pads["Rcs"])[1]
    trunks = [
        (X_VCAS, 0.0, max(y_vcas, y_rcs), PIN, [Y_BOTTOM["vcas"], y_vcas]),
        (X_VB1, 0.0, y_vb1, PIN, [y_vb1]),
        (x_vss, STRAP / 2, y_ss, TRUNK, [y_ss]),
        (x_vgn, y_gate, y_vgn, TRUNK, [y_gate, y_gn, y_vgn]),
        (x_vbp, y_bp, y_vbp, TRUNK, [y_bp, y_vbp]),
        (x_start, Y_BOTTOM["start"], y_start, TRUNK, [Y_BOTTOM["start"], y_kick]),
        (x_vbn, Y_BOTTOM["vbn"], y_vbn, TRUNK, [Y_BOTTOM["vbn"], y_sink, y_vbn]),
        (x_vsf, Y_BOTTOM["vsf"], y_rfs, TRUNK, [Y_BOTTOM["vsf"]]),
    ]
    for x, y0, y1, width, cuts in trunks:
        trunk(cell, x, y0, y1, width)
        for y in cuts:
            cut(cell, "Via2", x, y)

    # mirror drain tracks
    for y, xs in drains.items():
        track(cell, y, *xs, {y_vgn: x_vgn, y_vb1: X_VB1, y_vbn: x_vbn}[y])

    # SUPPLY STRAPS
    # vss strap and ptap
    tap(cell, library, "ptap1", 0.5, area - 0.5, 1.0)
    devices.via(cell, "Metal1", "Metal2", 0.0, 0.3, area, STRAP - 0.3)
    for x0 in range(10, int(area) - 3, 10):
        if abs(x0 + 1.5 - x_vss) > 3.0:
            devices.via(cell, "Metal2", "Metal4", x0, 0.3, x0 + 3.0, STRAP - 0.3)
    devices.via(cell, "Metal2", "Metal4", x_vss - TRUNK / 2, 0.3, x_vss + TRUNK / 2, STRAP - 0.3)
    rect(cell, "Metal4", 0.0, 0.0, right, STRAP)

    # vdd strap
    devices.via(cell, "Metal1", "Metal4", 0.0, y_vdd, area, height)
    rect(cell, "Metal4", 0.0, y_vdd, right, height)

    # PINS
    pins = {
        "vcas": ("Metal3", (X_VCAS - PIN / 2, 0.0, X_VCAS + PIN / 2, PIN)),
        "vb1": ("Metal3", (X_VB1 - PIN / 2, 0.0, X_VB1 + PIN / 2, PIN)),
        "vbn": ("Metal3", (pin_bn - PIN / 2, 0.0, pin_bn + PIN / 2, PIN)),
        "vsf": ("Metal3", (pin_sf - PIN / 2, 0.0, pin_sf + PIN / 2, PIN)),
        "vss": ("Metal4", (0.0, 0.0, right, STRAP)),
        "vdd": ("Metal4", (0.0, y_vdd, right, height)),
    }
    for name, (layer, box) in pins.items():
        label(cell, layer, name, *centre(box))
    return Block(cell, pins)


if __name__ == "__main__":
    library = gdstk.Library("dewal_bias")
    draw(library, {})
    path = devices.ROOT / "build" / "gds" / "dewal_bias.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
