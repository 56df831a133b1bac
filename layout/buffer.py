import gdstk

from devices import CUT, ROOT, Block, kit_cell, label, rect, rf_plan, rf_size, schematic, um, via
from kit_wiring import (PLATE, capacitor, centre_x, centre_y, contact_up, device_shapes, place, resistor, rf_gate,
                        rf_guard, rf_strap, rf_transistor, stack)

TAP = 3.0       # vss rail and its ptap row along the bottom edge
RAIL = 6.8      # top of the vss_buf rail above it, which carries no ptap
PIN = 2.0       # depth of a pin box
STRAP = 1.0     # Metal2 to Metal5 over each head of R_bt
TOP_SPACE = 1.64   # between TopMetal1 shapes (TM1.b)


def draw(library, plan):
    sizes = schematic(ROOT / "ip" / "dewal_buffer.spice")
    cell = gdstk.Cell("dewal_buffer")
    library.add(cell)
    side = {name: sizes[name]["w"] * 1e6 + 2 * PLATE for name in ("XCbg", "XCbn", "XCbo")}

    # FLOORPLAN
    # The s3 strap is C_bo's own bottom plate, which M3 and M4 both reach. M4 sits on the rail
    # below C_bo and can grow by half without moving anything.
    sink_size = sizes["XM4"]
    sink_params = dict(w=um(sink_size["w"]), l=um(sink_size["l"]), ng=int(sink_size["ng"]))
    probe = device_shapes(library, None, "nmos", 0, 0, **sink_params)
    sink_y = RAIL + 0.4
    sink_top = sink_y + max(strip[3] for strip in probe.metal1) + 0.8     # gate bus above the fingers
    top = max(RAIL + side["XCbn"] + side["XCbg"] + 2 * PLATE, sink_top + 1.0 + side["XCbo"])

    # LEFT COLUMN
    cbn = capacitor(library, cell, sizes["XCbn"], PIN + 2 * PLATE, RAIL + 2 * PLATE)
    cbg = capacitor(library, cell, sizes["XCbg"], PIN + 2 * PLATE, top - side["XCbg"] + PLATE)
    d2 = stack(cell, "Metal4", "TopMetal1", (0, centre_y(cbg.mim) - 1.5, PIN, centre_y(cbg.mim) + 1.5))
    rect(cell, "TopMetal1", 0, d2[1], cbg.topmetal1[0] + 3, d2[3])

    # C_bn plate into the vss_buf rail
    stack(cell, "Metal2", "Metal5", (cbn.metal5[0], RAIL - 2.0, cbn.metal5[2], cbn.metal5[1] + 0.4))

    # GATE NODE
    g3_x = cbg.metal5[2] + PLATE
    probe = resistor(library, None, "rsil", sizes["XRst"], 0, 0, rotation=90)
    rst = resistor(library, cell, "rsil", sizes["XRst"], g3_x + 1.0 - probe.heads[1][2],
                   cbg.metal5[1] + 2.0 - probe.heads[1][1], rotation=90)
    stopper, gate_end = rst.heads[1], rst.heads[0]
    g3 = (g3_x, stopper[1], g3_x + 1.0, stopper[3])
    contact_up(cell, stopper, "Metal2")
    stack(cell, "Metal2", "Metal5", g3)
    rect(cell, "Metal5", cbg.metal5[2] - 0.5, g3[1], g3[2], g3[3])

    probe = resistor(library, None, "rppd", sizes["XRbg"], 0, 0)
    rbg = resistor(library, cell, "rppd", sizes["XRbg"], g3_x, rst.box[3] + 1.0 - probe.box[1])
    contact_up(cell, rbg.heads[0], "Metal2")
    rect(cell, "Metal2", g3[0], g3[3] - 0.5, g3[2], rbg.heads[0][3])
    contact_up(cell, rbg.heads[1], "Metal2")
    rect(cell, "Metal2", *rbg.heads[1][:3], top)
    vsf = stack(cell, "Metal2", "Metal4", (centre_x(rbg.box) - PIN / 2, top - PIN, centre_x(rbg.box) + PIN / 2, top))

    # FOLLOWER
    cells, fingers = plan["M3"]
    follower_size = rf_size(sizes, plan, "M3")
    probe = rf_transistor(library, None, follower_size, fingers, 0, 0)
    guard_offset = probe.guard[1] - probe.box[1]
    pitch = probe.box[3] - probe.box[1] - 2 * guard_offset - probe.guard[4]     # neighbours share a guard side
    bus = (gate_end[2] + 0.4, gate_end[2] + 1.2)
    follower_x = bus[1] + 0.7
    follower_y = rst.box[1] - 1.0
    follower = [rf_transistor(library, cell, follower_size, fingers, follower_x, follower_y + k * pitch)
                for k in range(cells)]

    # g3s bus from R_st
    contact_up(cell, gate_end, "Metal3")
    for rf in follower:
        bar = rf_gate(cell, rf, bus[0])
        via(cell, "Metal2", "Metal3", bus[0], centre_y(bar) - 0.3, bus[1], centre_y(bar) + 0.3)
    rect(cell, "Metal3", gate_end[0], gate_end[1], bus[1], gate_end[3])
    rect(cell, "Metal3", bus[0], min(gate_end[1], follower[0].gate[1]), bus[1],
         max(gate_end[3], follower[-1].gate[1] + 0.5))

    # vdd and s3 straps
    left, _, end, _ = follower[0].strips[0]
    split = (left + end) / 2
    sources = [rf_strap(cell, rf, 0, left, split - 0.12) for rf in follower]
    drains = [rf_strap(cell, rf, 1, split + 0.12, end) for rf in follower]
    source = rect(cell, "Metal3", left, sources[0][1], split - 0.12, sources[-1][3])
    rect(cell, "Metal3", split + 0.12, drains[0][1], end, top)
    vdd = stack(cell, "Metal3", "Metal4", (split + 0.12, top - PIN, end, top))
    cbo_x = follower[0].box[2] + 0.5
    via(cell, "Metal3", "Metal5", centre_x(source) - 0.55, source[1], centre_x(source) + 0.55, source[3],
        metals=False)
    for metal in ("Metal4", "Metal5"):
        rect(cell, metal, source[0], source[1], cbo_x + 1.0, source[3])

    # guard rings to vss, over the vss_buf rail
    guard = rf_guard(cell, follower[0])
    rect(cell, "Metal3", guard[0], TAP - 1.0, guard[0] + 2.0, guard[3])

    # OUTPUT COUPLING
    cbo = capacitor(library, cell, sizes["XCbo"], cbo_x + PLATE, top - side["XCbo"] + PLATE)

    # BACK TERMINATION
    # R_bt stands upright beside C_bo, with its bo head next to the plate and its rfout head beyond.
    # Each head is strapped to Metal5 over its whole length, because its 0.3 um of Metal1, fed from
    # one end, would add about 2 ohm. The two nets' TopMetal1 must keep 1.64 um apart, which is more
    # than the body's length, so rfout reaches TopMetal1 on a Metal5 tab over the vbn riser.
    probe = resistor(library, None, "rppd", sizes["XRbt"], 0, 0, rotation=90)
    near = min(probe.heads)
    bo_middle = cbo.metal5[2] + PLATE + STRAP / 2
    rbt = resistor(library, cell, "rppd", sizes["XRbt"], bo_middle - centre_x(near),
                   centre_y(cbo.mim) - centre_y(probe.box), rotation=90)
    bo_head, out_head = sorted(rbt.heads)
    bo_strap, out_strap = [(centre_x(head) - STRAP / 2, head[1], centre_x(head) + STRAP / 2, head[3])
                           for head in (bo_head, out_head)]
    if out_strap[0] - bo_strap[2] < 0.24:
        raise RuntimeError("dewal_buffer: R_bt is too short for a strap on each head")
    for head, strap in ((bo_head, bo_strap), (out_head, out_strap)):
        contact_up(cell, head, "Metal2")
        via(cell, "Metal2", "Metal5", *strap)

    _, _, top_below, top_above = CUT["TopVia1"]
    via(cell, "Metal5", "TopMetal1", *bo_strap, margin=(top_below, top_above), metals=False)
    bo_end = centre_x(bo_strap) + CUT["TopVia1"][0] / 2 + top_above
    rect(cell, "TopMetal1", cbo.topmetal1[2] - 3, bo_strap[1], bo_end, bo_strap[3])

    riser = (out_strap[2] + 0.3, out_strap[2] + 1.3)
    right = riser[0] + PIN
    rfout = rect(cell, "TopMetal1", bo_end + TOP_SPACE, out_strap[1], right, out_strap[3])
    rect(cell, "Metal5", out_strap[0], out_strap[1], right, out_strap[3])
    via(cell, "Metal5", "TopMetal1", *rfout, margin=(top_above, top_above), metals=False)

    # SINK
    # Drain strips are widened to 0.26 um, the narrowest Metal1 that encloses a Via1.
    sink = device_shapes(library, cell, "nmos", cbo.metal5[0] + 0.5, sink_y, **sink_params)
    strips = sorted(sink.metal1)
    bottom, upper = strips[0][1], strips[0][3]
    for strip in strips[0::2]:
        rect(cell, "Metal1", strip[0], RAIL - 1.0, strip[2], strip[3])
    for strip in strips[1::2]:
        middle = centre_x(strip)
        rect(cell, "Metal1", middle - 0.13, bottom, middle + 0.13, upper)
        via(cell, "Metal1", "Metal2", middle - 0.13, bottom, middle + 0.13, upper, margin=(0.035, 0.05), metals=False)
    sheet = stack(cell, "Metal2", "Metal5", (strips[0][0] - 0.1, bottom, strips[-1][2] + 0.1, upper))
    rect(cell, "Metal5", sheet[0], sheet[1], sheet[2], cbo.metal5[1] + 0.4)

    # gate bar and contacts
    fingers = sorted(sink.poly)
    ends = fingers[0][3]
    rect(cell, "GatPoly", fingers[0][0] - 0.1, ends, fingers[-1][2] + 0.1, ends + 0.5)
    for finger in fingers:
        rect(cell, "Cont", centre_x(finger) - 0.08, ends + 0.17, centre_x(finger) + 0.08, ends + 0.33)
    gate_bus = rect(cell, "Metal1", fingers[0][0], ends + 0.12, fingers[-1][2], ends + 0.38)
    via(cell, "Metal1", "Metal2", *gate_bus, margin=(0.05, 0.035), metals=False)

    # VBN
    # The gate bus runs from C_bn on the left to a riser up the right edge.
    vbn_bus = rect(cell, "Metal2", sink.box[0] - 1.5, gate_bus[1], riser[1], gate_bus[1] + 0.5)
    via(cell, "Metal2", "Metal3", riser[0], vbn_bus[1], riser[1], vbn_bus[3])
    rect(cell, "Metal3", riser[0], vbn_bus[1], riser[1], top)
    vbn = stack(cell, "Metal3", "Metal4", (right - PIN, top - PIN, right, top))

    left_end = stack(cell, "Metal2", "Metal4", (vbn_bus[0], centre_y(vbn_bus) - 0.5, vbn_bus[0] + 1.0,
                                                 centre_y(vbn_bus) + 0.5))
    island = stack(cell, "Metal4", "TopMetal1", (cbn.metal5[2] + PLATE, centre_y(vbn_bus) - 1.5,
                                                 cbn.metal5[2] + PLATE + PIN, centre_y(vbn_bus) + 1.5))
    rect(cell, "TopMetal1", cbn.topmetal1[2] - 3, island[1], island[2], island[3])
    rect(cell, "Metal4", island[0], left_end[1], left_end[2], left_end[3])

    # RAILS
    # M4's sources and C_bn return on vss_buf, which Magic would join to vss through any substrate
    # tie, so the ptap row stays on the vss rail below it.
    rail = stack(cell, "Metal1", "Metal3", (0, 0, right, TAP))
    place(cell, kit_cell(library, "ptap1", w=um((right - 2.0) * 1e-6), l="1u"), 1.0, 1.0)
    stack(cell, "Metal1", "Metal2", (0, RAIL - 3.0, right, RAIL))
    # Metal4 of the pin keeps 0.6 um from M4's drain sheet (M4.f)
    vss_buf = stack(cell, "Metal2", "Metal4", (sink.box[0], RAIL - 3.0, right - PIN, RAIL - 0.6))

    # PINS
    pins = {"d2": ("Metal4", d2), "rfout": ("TopMetal1", rfout), "vsf": ("Metal4", vsf), "vbn": ("Metal4", vbn),
            "vdd": ("Metal4", vdd), "vss": ("Metal3", rail), "vss_buf": ("Metal4", vss_buf)}
    for name, (layer, box) in pins.items():
        label(cell, layer, name, centre_x(box), centre_y(box))
    return Block(cell, pins)


if __name__ == "__main__":
    library = gdstk.Library()
    block = draw(library, rf_plan(schematic(ROOT / "ip" / "dewal_buffer.spice"), "M3"))
    library.write_gds(str(ROOT / "build" / "gds" / "dewal_buffer.gds"))
    print(block.cell.bounding_box(), block.pins)
