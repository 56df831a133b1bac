"""Draws the Dewal core, dewal_core, into build/gds/dewal_core.gds."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import LAYER, label, rect, via  # noqa: E402

# RF CELL PLAN
# (cells, fingers) of each RF device. LVS merges parallel devices, so tests/test_rf_plan.py holds
# this plan to the schematic.
RF_PLAN = {
    "M1": (10, 10),
    "M2": (3, 10),
    "M3": (3, 10),
    "Msw1": (1, 4),
    "Msw2": (1, 8),
    "Mres": (1, 4),
    "Mp": (1, 1),
    "Ml": (1, 8),
}

# FLOORPLAN
# The input stage sits at the origin with the range switch below and the buffer to the right, its d2
# pin facing the input stage's. The bias generator stands over C_f and the buffer, beside C_in, which
# is the input stage's tallest part. The band block shares the range switch's frame, fills its free
# corners and puts the input coil boost in a column left of C_in. The decoupling block hangs below the
# range switch and the buffer, in two sections either side of the ld wire. The gaps between blocks
# carry the top cell's straight wires, and the supply trunks run down the left edge.
GAP_BELOW = 6.0                 # input to range switch: d2 and g1
GAP_RIGHT = 6.0                 # input to buffer: d2, and ld on its way down
GAP_ABOVE = 10.0                # input and buffer to bias generator: vb1, vcas, vbn, vsf
BIAS_CLEAR = 4.0                # vb1 and vcas risers to the bias generator, with its vss drop between
RANGE_X = -15.0                 # range switch's g1 pin under the input's g1 landing
LOAD_X = 66.0                   # R_L in the free corner under C_f
MARGIN = 10.0                   # core's left edge to the leftmost block
VSS_TRUNK = (1.0, 5.0)          # Metal3 down the left side, from the left edge
VDD_TRUNK = (6.0, 9.0)          # Metal5 down the left side, from the left edge
LD_WIRE = (2.7, 4.34)           # TopMetal1 down the gap right of the input, from its edge
TRUNK = 5.0                     # vdd trunk right of the buffer, on to the decoupling
SLOT = (2.0, 6.0)               # damping and straight decoupling sheets to the ld wire


def place(top, block, x, y, mirror=False):
    """Places a block; returns its pins and bounding box in core coordinates."""
    top.add(gdstk.Reference(block.cell, (x, y), x_reflection=mirror))
    pins = {}
    for name, (layer, (x0, y0, x1, y1)) in block.pins.items():
        if mirror:
            y0, y1 = -y1, -y0
        pins[name] = (layer, (x0 + x, y0 + y, x1 + x, y1 + y))
    (left, bottom), (right, above) = block.cell.bounding_box()
    if mirror:
        bottom, above = -above, -bottom
    return pins, (left + x, bottom + y, right + x, above + y)


def plate(block, pin, reach=2.0):
    """Bounding box of the largest TopMetal1 shape within reach of a pin, such as the MIM plate behind it."""
    x0, y0, x1, y1 = block.pins[pin][1]
    x0, y0, x1, y1 = x0 - reach, y0 - reach, x1 + reach, y1 + reach
    found = []
    for polygon in block.cell.get_polygons(layer=LAYER["TopMetal1"][0], datatype=0):
        (left, bottom), (right, above) = polygon.bounding_box()
        if left <= x1 and right >= x0 and bottom <= y1 and above >= y0:
            found.append(((right - left) * (above - bottom), (left, bottom, right, above)))
    if not found:
        raise RuntimeError(f"layout: no TopMetal1 under {pin} of {block.cell.name}")
    return max(found)[1]


def spur(cell, layer, trunk_layer, trunk, box, end=None):
    """A wire on layer from a trunk on the core's left side to a box (to end, if given), with its via."""
    rect(cell, layer, trunk[0], box[1], box[2] if end is None else end, box[3])
    lower, upper = sorted((layer, trunk_layer), key=devices.METALS.index)
    via(cell, lower, upper, trunk[0], box[1], trunk[1], box[3], metals=False)


def draw(library):
    import band
    import bias
    import buffer
    import decap
    import input_stage
    import range_switch

    top = gdstk.Cell("dewal_core")
    library.add(top)
    stage = input_stage.draw(library, RF_PLAN)
    blocks = {"input": stage["dewal_input"], "load": stage["dewal_load"], "range": range_switch.draw(library, RF_PLAN),
              "buffer": buffer.draw(library, RF_PLAN), "bias": bias.draw(library, RF_PLAN)}

    def size(name):
        (x0, y0), (x1, y1) = blocks[name].cell.bounding_box()
        return x1 - x0, y1 - y0

    # PLACEMENT
    inp, box_in = place(top, blocks["input"], 0.0, 0.0)
    range_y = -GAP_BELOW - size("range")[1]
    rng, box_rng = place(top, blocks["range"], RANGE_X, range_y)

    # The band block is drawn in the range switch's frame, on its pins and on the input stage's.
    anchors = dict(blocks["range"].pins)
    for name in ("lg_in", "s1", "rfin"):
        layer, (x0, y0, x1, y1) = inp[name]
        anchors[f"{name}@input"] = (layer, (x0 - RANGE_X, y0 - range_y, x1 - RANGE_X, y1 - range_y))
    blocks["band"] = band.draw(library, RF_PLAN, anchors)
    bnd, box_bnd = place(top, blocks["band"], RANGE_X, range_y)
    left = min(box_in[0], box_bnd[0]) - MARGIN
    vss_trunk = (left + VSS_TRUNK[0], left + VSS_TRUNK[1])
    vdd_trunk = (left + VDD_TRUNK[0], left + VDD_TRUNK[1])

    d2_in, d2_buf = inp["d2"][1], blocks["buffer"].pins["d2"][1]
    buffer_y = (d2_in[1] + d2_in[3] - d2_buf[1] - d2_buf[3]) / 2
    buf, box_buf = place(top, blocks["buffer"], box_in[2] + GAP_RIGHT, buffer_y)
    bias_lines = max(box_buf[3], inp["vb1"][1][3], inp["vcas"][1][3])      # floor of the bias lines' gap
    bias_x = max(inp["vb1"][1][2], inp["vcas"][1][2]) + BIAS_CLEAR
    if bias_x < plate(blocks["input"], "rfin")[2] + 3.0:        # C_in's Metal5 is 1 um wider than its plate
        raise RuntimeError("layout: the bias block reaches C_in")
    bia, box_bia = place(top, blocks["bias"], bias_x, bias_lines + GAP_ABOVE)

    # R_L mirrored under C_f, its d2 bar strapped up onto the plate on TopMetal1. The bar's own
    # stack keeps clear of C_f's Metal5 bottom plate, which is 0.6 um wider than the MIM.
    cf_plate = plate(blocks["input"], "d2")
    load_top = cf_plate[1] - 0.24 - 0.6 - 1.0     # plate to MIM edge, MIM to Metal5 edge, 1 um clear
    lod, _ = place(top, blocks["load"], LOAD_X, load_top + blocks["load"].pins["d2"][1][1], mirror=True)
    bar = lod["d2"][1]
    rect(top, "TopMetal1", bar[0], bar[1], bar[2], cf_plate[1] + 2.0)
    right = box_buf[2] + 2.0
    trunk = (right, right + TRUNK)      # Metal4 vdd to the buffer, right of everything
    ld_wire = (box_in[2] + LD_WIRE[0], box_in[2] + LD_WIRE[1])

    # Straight section under the buffer, damping section under the range switch
    # The ld wire runs down between them to the bottom edge. Its capacitance costs about 0.15 dB
    # of S21 at 5 GHz for every 10 fF (ss_hot), so the straight section, which has height to
    # spare, keeps further away.
    damping_width, straight_width = decap.widths()
    straight_x = ld_wire[1] + SLOT[1]
    if left + damping_width > ld_wire[0] - SLOT[0] or straight_x + straight_width > trunk[0] - 1.0:
        raise RuntimeError("layout: the decoupling sections do not fit beside the ld wire")
    blocks["decap"] = decap.draw(library, left, straight_x, box_buf[1] - box_rng[1])
    cap, box_cap = place(top, blocks["decap"], 0.0, box_buf[1] - 1.0)
    bottom = box_cap[1]

    # INPUT TO RANGE SWITCH
    # Every pin of a block already carries its stack up to TopMetal1 or down to the metal named here,
    # so the top cell lands on it with wire alone. g1 drops straight onto the switch's pin, d2 takes
    # one jog along the gap.
    gap_top, gap_bottom = box_in[1], box_rng[3]
    g1_pin, g1_land = rng["g1"][1], inp["g1@bottom"][1]
    rect(top, "TopMetal1", g1_pin[0], g1_pin[1], g1_pin[2], g1_land[3])
    d2_pin, d2_land = rng["d2"][1], inp["d2@bottom"][1]
    jog = (gap_top + gap_bottom) / 2
    rect(top, "TopMetal1", d2_pin[0], d2_pin[1], d2_pin[2], jog + 1.0)
    rect(top, "TopMetal1", d2_pin[0], jog - 1.0, d2_land[2], jog + 1.0)
    rect(top, "TopMetal1", d2_land[0], jog - 1.0, d2_land[2], d2_land[3])

    # INPUT TO BUFFER AND LOAD
    # d2 bridges the gap on TopMetal1 from C_f's plate to the buffer's pin. Only the pin's own
    # height reaches the buffer, whose C_bg plate starts just past it.
    d2_buf, d2_in = buf["d2"][1], inp["d2"][1]
    middle = (d2_in[2] + d2_buf[0]) / 2
    rect(top, "TopMetal1", cf_plate[2] - 1.0, min(d2_in[1], d2_buf[1]), middle, max(d2_in[3], d2_buf[3]))
    rect(top, "TopMetal1", middle - 1.0, d2_buf[1], d2_buf[2], d2_buf[3])
    ld = lod["ld"][1]
    rect(top, "TopMetal1", ld[0], ld[1], ld_wire[1], ld[3])
    rect(top, "TopMetal1", ld_wire[0], bottom, ld_wire[1], ld[3])
    label(top, "TopMetal1", "ld", sum(ld_wire) / 2, bottom + 1.0)

    # BIAS LINES
    # Each leaves the bias block down on Metal3 and runs along the gap on Metal2. vcas runs below vb1,
    # because its riser from the input stage lies right of vb1's.
    lines = {"vcas": 2.6, "vbn": 4.0, "vb1": 5.4, "vsf": 6.8}
    for name, offset in lines.items():
        y = bias_lines + offset
        source = bia[name][1]
        target = (inp if name in ("vb1", "vcas") else buf)[name][1]
        rect(top, "Metal3", source[0], y - 0.4, source[2], source[3])
        via(top, "Metal2", "Metal3", source[0], y - 0.4, source[2], y + 0.4)
        rect(top, "Metal2", min(source[0], target[0]), y - 0.4, max(source[2], target[2]), y + 0.4)
        if name in ("vbn", "vsf"):
            via(top, "Metal2", "Metal3", target[0], y - 0.4, target[2], y + 0.4)
            rect(top, "Metal3", target[0], target[1], target[2], y + 0.4)
        else:
            rect(top, "Metal2", target[0], target[1], target[2], y + 0.4)

    # VDD
    # Left trunk on Metal5 feeds the bias block, the range switch and the damping resistor; the
    # buffer takes its supply from the bias block's top strap through a Metal4 trunk on the right.
    strap = bia["vdd"][1]
    rect(top, "Metal5", vdd_trunk[0], cap["vdd@damping"][1][1], vdd_trunk[1], strap[3])
    spur(top, "Metal4", "Metal5", vdd_trunk, strap, trunk[1])
    spur(top, "Metal4", "Metal5", vdd_trunk, rng["vdd"][1])
    pin = buf["vdd"][1]
    level = bias_lines + 7.0
    rect(top, "Metal4", trunk[0], level - 1.0, trunk[1], strap[3])
    rect(top, "Metal4", pin[0], level - 1.0, trunk[1], level + 1.0)
    rect(top, "Metal4", pin[0], pin[1], pin[2], level + 1.0)
    label(top, "Metal5", "vdd", sum(vdd_trunk) / 2, strap[1] - 5.0)

    # The trunk goes on down past the buffer, on Metal4 and Metal5, to the straight plates' lead.
    lead = cap["vdd"][1]
    for metal in ("Metal4", "Metal5"):
        rect(top, metal, trunk[0], lead[1], trunk[1], level - 1.0)
    via(top, "Metal4", "Metal5", trunk[0], level - 4.0, trunk[1], level - 1.0)
    via(top, "Metal4", "TopMetal1", trunk[0], lead[1], trunk[1], lead[3])
    rect(top, "TopMetal1", lead[2] - 1.0, lead[1], trunk[1], lead[3])

    # VSS
    # Left trunk on Metal3, down to the damping sheet; the buffer's rail reaches the range switch's
    # rail down the gap. The input stage's strap takes vss through the band block, because a spur from
    # the trunk would pass under XCl2's bottom plate, which is g1.
    rail = rng["vss"][1]
    landing = cap["vss@damping"][1]
    over = (box_in[3] + 4.0, box_in[3] + 7.0)
    rect(top, "Metal3", vss_trunk[0], landing[1], vss_trunk[1], over[1])
    rect(top, "Metal3", vss_trunk[0], rail[1], rail[2], rail[3])
    buffer_rail = buf["vss"][1]
    drop = (buffer_rail[0], buffer_rail[0] + 3.0)
    rect(top, "Metal3", drop[0], rail[1], drop[1], buffer_rail[3])
    rect(top, "Metal3", rail[2], rail[1], drop[1], rail[3])
    label(top, "Metal3", "vss", sum(vss_trunk) / 2, rail[3] + 5.0)

    # The bias block's strap takes a spur 4 um over C_in's top edge and a drop just left of the block,
    # so that no vss runs under or beside C_in's bottom plate, which is lg_in.
    strap = bia["vss"][1]
    beside = (strap[0] - BIAS_CLEAR + 1.5, strap[0] - 1.0)
    spur(top, "Metal4", "Metal3", vss_trunk, (0, over[0], beside[1], over[1]))
    rect(top, "Metal4", beside[0], strap[1], beside[1], over[1])
    rect(top, "Metal4", beside[0], strap[1], strap[0] + 1.0, strap[3])

    # VSS_BUF
    # The buffer's rail drops on Metal4 across its vss rail into the straight section's collar.
    # The port is a Metal5 tab out of the sheet at the core's right edge.
    source, collar = buf["vss_buf"][1], cap["vss_buf"][1]
    rect(top, "Metal4", source[0], collar[1], source[2], source[3])
    tab = cap["vss_buf@edge"][1]
    rect(top, "Metal5", tab[0], tab[1], trunk[1], tab[3])
    label(top, "Metal5", "vss_buf", trunk[1] - 1.0, (tab[1] + tab[3]) / 2)

    # The range switch's shunt return runs on Metal5 from its pin into the straight sheet's left edge,
    # under the ld wire and over the vss drop, which are TopMetal1 and Metal3.
    pin, sheet = rng["vss_buf"][1], cap["vss_buf@sheet"][1]
    if pin[1] < sheet[1] or pin[3] > sheet[3]:
        raise RuntimeError("layout: the range switch's vss_buf pin is beside the straight sheet's end")
    rect(top, "Metal5", pin[0], pin[1], sheet[0] + 1.0, pin[3])

    # The band's resonator switch returns the same way. Its pin lies above the sheet's top, so the strap
    # runs along the block's top, comes down midway between C_s3's plate (fd) and the ld wire, and
    # turns under the ld wire into the sheet.
    pin = bnd["vss_buf"][1]
    middle = (rng["fd@plate"][1][2] + ld_wire[0]) / 2
    turn = (sheet[3] - 1.0 - (pin[3] - pin[1]), sheet[3] - 1.0)
    if pin[1] < turn[1]:
        raise RuntimeError("layout: the band block's vss_buf pin is not above the straight sheet")
    rect(top, "Metal5", pin[0], pin[1], middle + 1.0, pin[3])
    rect(top, "Metal5", middle - 1.0, turn[0], middle + 1.0, pin[3])
    rect(top, "Metal5", middle - 1.0, turn[0], sheet[0] + 1.0, turn[1])

    # The band block's ties rise on Metal3 across the gap into the input stage's vss strap.
    strap = inp["vss"][1]
    for name in ("vss@guard", "vss@resistor"):
        x0, y0, x1, _ = bnd[name][1]
        if x0 < strap[0] or x1 > strap[2]:
            raise RuntimeError(f"layout: the band block's {name} riser misses the input's vss strap")
        rect(top, "Metal3", x0, y0, x1, strap[1] + 1.6)
        via(top, "Metal2", "Metal3", x0, strap[1] + 0.4, x1, strap[1] + 1.6, metals=False)

    # The coil boost's bias resistors and XMl's guard ring reach the trunk on Metal3, and the guard ring
    # carries vss on to the input stage's strap.
    for name in ("vss@za", "vss@zb", "vss@switch"):
        x0, y0, x1, y1 = bnd[name][1]
        middle, half = (y0 + y1) / 2, max(0.2, (y1 - y0) / 2)
        rect(top, "Metal3", vss_trunk[0], middle - half, x1, middle + half)
    x0, y0, x1, y1 = bnd["vss@strap"][1]
    strap = inp["vss"][1]
    drop = (strap[0] + 0.2, strap[0] + 1.2)
    rect(top, "Metal3", x0, y0, drop[1], y1)
    rect(top, "Metal3", drop[0], strap[1], drop[1], y1)
    via(top, "Metal2", "Metal3", drop[0], strap[1], drop[1], strap[3], metals=False)

    # PORTS
    # RF ports run out to the core's left edge on their own metal. g1 leaves from XCl2's corner.
    for name, pins in (("rfin", inp), ("lg_in", inp), ("g1", bnd), ("s1", inp), ("lowg", rng), ("band", bnd)):
        layer, (x0, y0, x1, y1) = pins[name]
        rect(top, layer, left, y0, x1, y1)
        label(top, layer, name, left + 1.0, (y0 + y1) / 2)
    layer, (x0, y0, x1, y1) = buf["rfout"]
    centre = (y0 + y1) / 2
    rect(top, layer, x0, centre - 1.0, trunk[1], centre + 1.0)
    label(top, layer, "rfout", trunk[1] - 1.0, centre)
    return top


def main():
    library = gdstk.Library("dewal_core")
    draw(library)
    out = devices.ROOT / "build" / "gds" / "dewal_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out.relative_to(devices.ROOT)}")


if __name__ == "__main__":
    main()
