import gdstk

from devices import ROOT, Block, cuts, kit_cell, label, rect, rf_size, schematic, um, via
from kit_wiring import (PLATE, capacitor, centre_x, centre_y, contact_up, place, resistor, rf_gate, rf_strap,
                        rf_transistor)
from range_switch import GAP, PIN, RAIL, inverter

LINE = 0.3          # bon, fb and the gate lines
SEAM = 1.6          # C_s3 to C_res, with the bon line along the middle
SPACE = 0.8         # between neighbouring devices
STRAP = (0.18, 4.68)    # vss_buf strap, from XMres's bottom edge
END_LINE = 0.44     # XMres's drain and source lines
TOP_SPACE = 1.64    # TopMetal1 width and space (TM1.a, TM1.b)
LANDING = 1.3       # Metal5 to TopMetal1: one TopVia1 inside TopMetal1's enclosure
RISER = 3.0         # bon riser right of the coil boost's plates


def half_strap(cell, rf, parity, x0, x1, bottom=None, top=None):
    """A Metal3 strap over the stripes of one kind between x0 and x1, on a switch drawn without the kit's
    Metal2: Metal2 lies on those stripes under the strap only."""
    for stripe in rf.strips[parity::2]:
        rect(cell, "Metal2", x0, stripe[1], x1, stripe[3])
        cuts(cell, "Via1", x0 + 0.05, stripe[1] + 0.045, x1 - 0.05, stripe[3] - 0.045)
    return rf_strap(cell, rf, parity, x0, x1, bottom=bottom, top=top)


def draw(library, plan, anchors):
    """The band block in the range switch's frame.

    anchors are the range switch's pins, and the input stage's lg_in, s1 and rfin pins moved into this frame.
    """
    sizes = schematic(ROOT / "ip" / "dewal_band.spice")
    cell = gdstk.Cell("dewal_band")
    library.add(cell)
    box = {name: value for name, (_, value) in anchors.items()}
    top = box["d2"][1]

    # LOW-RANGE FEEDBACK
    # XRp beside R_f_lo and XMp left of it, under C_s1, so that fa and fb stay within a few um.
    probe = resistor(library, None, "rppd", sizes["XRp"], 0, 0)
    flo = box["fa@resistor"]
    xrp = resistor(library, cell, "rppd", sizes["XRp"], flo[0] - SPACE - probe.box[2], flo[3] - probe.box[3])
    yp_head, fa_head = xrp.heads
    contact_up(cell, fa_head, "Metal2")
    via(cell, "Metal2", "Metal5", *fa_head[:3], box["fa@plate"][1] + 0.4)
    contact_up(cell, yp_head, "Metal3")

    pass_size = rf_size(sizes, plan, "Mp")
    _, pass_fingers = plan["Mp"]
    probe = rf_transistor(library, None, pass_size, pass_fingers, 0, 0)
    xmp = rf_transistor(library, cell, pass_size, pass_fingers, xrp.box[0] - SPACE - probe.box[2],
                        yp_head[1] - probe.strips[1][1])
    left, _, end, _ = xmp.strips[0]
    split = (left + end) / 2

    # yp: XMp's drain strap into XRp's lower head
    drain = rf_strap(cell, xmp, 1, split + 0.12, end)
    rect(cell, "Metal3", drain[0], drain[1], yp_head[2], drain[3])

    # fb: XMp's source strap on a line under XMp into R_f_lo's fb strap
    fb_line = (xmp.box[1] - 1.0, xmp.box[1] - 1.0 + LINE)
    rf_strap(cell, xmp, 0, left, split - 0.12, bottom=fb_line[0])
    rect(cell, "Metal3", left, fb_line[0], box["fb@strap"][0] + LINE, fb_line[1])

    # XMp's guard ring drops to Msw1's guard on Metal1
    guard = box["vss@guard"]
    tie = max(guard[0], xmp.guard[0]) + 0.3
    rect(cell, "Metal1", tie, guard[1], tie + 0.32, xmp.guard[1] + xmp.guard[4])

    # OUTPUT RESONATOR
    # C_res sits on C_s3 with its plate on d2's bridge, XMres to its right and R_res along the block's
    # top line. XMres goes without the kit's Metal2 over its stripes, and a Metal2 line at each end of
    # the fingers takes the drains (xr, on C_res's side) or the sources (vss_buf). The kit's interleaved
    # strips put 9.6 fF between xr and vss_buf, and C_res passes xr's load on to d2.
    plate = box["fd@plate"]
    cres = capacitor(library, cell, sizes["XCres"], plate[0] + PLATE, plate[3] + SEAM + PLATE)
    bridge = box["d2@bridge"]
    if cres.topmetal1[0] > bridge[2] or cres.topmetal1[3] < bridge[1]:
        raise RuntimeError("dewal_band: C_res's plate is off d2's bridge")

    switch_size = rf_size(sizes, plan, "Mres")
    _, switch_fingers = plan["Mres"]
    probe = rf_transistor(library, None, switch_size, switch_fingers, 0, 0, metal2=False)
    resistor_probe = resistor(library, None, "rppd", sizes["XRres"], 0, 0, rotation=90)
    row = top + 0.2 - resistor_probe.box[1]
    xmres = rf_transistor(library, cell, switch_size, switch_fingers, cres.metal5[2] + PLATE,
                          row + resistor_probe.box[1] - 0.9 - probe.box[3], metal2=False)
    stripes = xmres.strips
    start, end = stripes[0][0], stripes[0][2]
    lines = []
    for x0, x1, parity in ((start - 0.02, start - 0.02 + END_LINE, 1), (end + 0.02 - END_LINE, end + 0.02, 0)):
        mine = stripes[parity::2]
        for stripe in mine:
            cuts(cell, "Via1", max(x0, stripe[0]) + 0.05, stripe[1] + 0.045, min(x1, stripe[2]) - 0.05,
                 stripe[3] - 0.045)
        lines.append((x0, mine[0][1] - 0.05, x1, mine[-1][3] + 0.05))
        via(cell, "Metal2", "Metal5", *lines[-1])
    xr, source = lines
    xrres = resistor(library, cell, "rppd", sizes["XRres"], centre_x(xr) - centre_x(resistor_probe.heads[0]), row,
                     rotation=90)
    xr_head, far_head = xrres.heads

    # xr: the drain line up to R_res's head and across to C_res's bottom plate, reaching 1 um into the
    # plate whatever C_res's size, since XMres hangs from the top line and C_res sits on C_s3
    contact_up(cell, xr_head, "Metal3")
    rect(cell, "Metal3", xr[0], xr[1], xr[2], xr_head[3])
    rect(cell, "Metal5", cres.metal5[2] - 0.5, min(xr[1], cres.metal5[3] - 1.0), xr[2], xr[3])

    # vss_buf: a Metal5 strap from the source line, which the core carries to the straight decoupling
    right = xmres.box[2] + 3.0
    vss_buf = rect(cell, "Metal5", source[0], xmres.box[1] + STRAP[0], right, xmres.box[1] + STRAP[1])

    # vss: the guard's top side right of the xr riser, and R_res's far head, rise to the block's top
    x0, y0, x1, y1, ring = xmres.guard
    via(cell, "Metal1", "Metal3", xr[2] + 1.0, y1 - ring, x1, y1, margin=(0.05, 0.065))
    guard_riser = rect(cell, "Metal3", x1 - 0.8, y1 - ring, x1, top + PIN)
    contact_up(cell, far_head, "Metal3")
    resistor_riser = rect(cell, "Metal3", far_head[0] - 0.05, far_head[1], far_head[2] + 0.05, top + PIN)

    # INPUT COIL BOOST
    # XCl1 and XCl2 stand one over the other left of C_in, with their Metal5 plates 0.6 um off C_in's.
    # XCl1's top plate takes lg_in from C_in's corner pad, and XCl2's bottom plate reaches C_s2's top
    # plate (g1) on TopMetal1. XMl lies in the gap between them, under the s1 port, with za's strap
    # rising into XCl1's bottom plate and zb's dropping onto XCl2's top plate. R_za and R_zb stand in
    # one column left of the plates, one above the gap and one below it.
    lg_in, s1, g1_plate = box["lg_in@input"], box["s1@input"], box["g1@plate"]
    plate_right = lg_in[0] - PLATE
    coil_size = rf_size(sizes, plan, "Ml")
    _, coil_fingers = plan["Ml"]
    probe = rf_transistor(library, None, coil_size, coil_fingers, 0, 0, metal2=False)
    switch_height = probe.box[3] - probe.box[1]
    gap = PLATE + 0.1 + switch_height + 0.2      # XCl2, zb's foot under the cell's edge, the cell, XCl1
    lower_top = centre_y(s1) - gap / 2
    upper_bottom = lower_top + gap
    width = {name: sizes[name]["w"] * 1e6 for name in ("XCl1", "XCl2")}
    upper = capacitor(library, cell, sizes["XCl1"], plate_right - PLATE - width["XCl1"], upper_bottom + PLATE)
    lower = capacitor(library, cell, sizes["XCl2"], plate_right - PLATE - width["XCl2"],
                      lower_top - PLATE - sizes["XCl2"]["l"] * 1e6)
    if upper.topmetal1[1] > lg_in[1] or upper.topmetal1[3] < lg_in[3]:
        raise RuntimeError("dewal_band: XCl1's top plate misses C_in's lg_in pad")
    if upper.topmetal1[3] + TOP_SPACE > box["rfin@input"][1]:
        raise RuntimeError("dewal_band: XCl1's top plate runs into the rfin port")
    plate_left = max(upper.metal5[0], lower.metal5[0])

    # lg_in: XCl1's top plate to C_in's corner pad
    rect(cell, "TopMetal1", upper.topmetal1[2] - 1.0, lg_in[1], lg_in[2], lg_in[3])

    # XMl has a Metal3 strap over each half of its fingers, as the range switches, because its
    # on-resistance is only a tenth of the boost's reactance in the band. Metal2 lies on each stripe
    # under its own strap only: the kit's Metal2 along every stripe put 24.6 fF between za and zb,
    # which sits across Lg in the main band, and this 13.9 fF.
    xml = rf_transistor(library, cell, coil_size, coil_fingers, plate_left, lower_top + PLATE + 0.1, metal2=False)
    left, _, end, _ = xml.strips[0]
    split = (left + end) / 2
    switch_top = xml.box[3]

    # za: the drain strap up into XCl1's bottom plate
    half_strap(cell, xml, 1, left, split - 0.12, top=upper_bottom + 0.5)
    via(cell, "Metal3", "Metal5", left, switch_top - 0.4, split - 0.12, upper_bottom + 0.5)

    # zb: the source strap down to a foot along the cell's bottom edge, which reaches XCl2's top plate
    # on TopMetal1
    foot = (left, lower_top + PLATE, end, lower_top + PLATE + LANDING)
    half_strap(cell, xml, 0, split + 0.12, end - 0.1, bottom=foot[1])
    via(cell, "Metal3", "TopMetal1", *foot)
    rect(cell, "TopMetal1", foot[0], lower.topmetal1[3] - 0.5, foot[2], foot[3])

    # R_za above the gap and R_zb below it, in one column, each with a Metal3 stub to its own strap
    probe = resistor(library, None, "rppd", sizes["XRza"], 0, 0)
    column = plate_left - 0.6 - probe.box[2]
    za_resistor = resistor(library, cell, "rppd", sizes["XRza"], column,
                           switch_top - 0.5 - centre_y(probe.heads[0]))
    za_head, za_far = za_resistor.heads
    contact_up(cell, za_head, "Metal3")
    rect(cell, "Metal3", za_head[0], centre_y(za_head) - 0.2, left + 0.5, centre_y(za_head) + 0.2)
    probe = resistor(library, None, "rppd", sizes["XRzb"], 0, 0)
    zb_resistor = resistor(library, cell, "rppd", sizes["XRzb"], column, centre_y(foot) - centre_y(probe.heads[1]))
    zb_far, zb_head = zb_resistor.heads
    contact_up(cell, zb_head, "Metal3")
    rect(cell, "Metal3", zb_head[0], foot[1], foot[0] + 0.5, foot[3])
    for far in (za_far, zb_far):
        contact_up(cell, far, "Metal3")

    # XMl's guard ring to vss: its left side between the two resistors to the core's trunk, and its
    # right side to the input stage's vss strap, which has no other metal path to the trunk
    x0, y0, x1, y1, ring = xml.guard
    tie_line = (y0 + 3.0, y0 + 5.0)
    for side in (x0, x1 - ring):
        via(cell, "Metal1", "Metal3", side, tie_line[0], side + ring, tie_line[1], margin=(0.06, 0.05))
    guard_tie = rect(cell, "Metal3", za_head[0], tie_line[0], x0 + ring, tie_line[1])
    strap_tie = rect(cell, "Metal3", x1 - ring, tie_line[0], plate_right, tie_line[1])

    # g1: a Metal5 tab from XCl2's right edge carries TopMetal1 across to C_s2's top plate
    low, high = max(lower.topmetal1[1], g1_plate[1]), min(lower.topmetal1[3], g1_plate[3])
    if high - low < 3.0:
        raise RuntimeError("dewal_band: XCl2 and C_s2 overlap too little for the g1 link")
    link = (centre_y((0, low, 0, high)) - 1.5, centre_y((0, low, 0, high)) + 1.5)
    landing = (lower.topmetal1[2] + TOP_SPACE, lower.topmetal1[2] + TOP_SPACE + LANDING)
    rect(cell, "Metal5", lower.metal5[2] - 0.5, link[0], landing[1], link[1])
    via(cell, "Metal5", "TopMetal1", landing[0], link[0], landing[1], link[1])
    rect(cell, "TopMetal1", landing[0], link[0], g1_plate[0] + 1.0, link[1])

    # g1 port: a TopMetal1 pad under XCl2's lower left corner, which the core carries to the edge
    port = (lower.metal5[0], lower.metal5[1] - 0.64 - 2.0, lower.metal5[0] + 2.0, lower.metal5[1] - 0.64)
    rect(cell, "Metal5", port[0], port[1], port[2], lower.metal5[1] + 0.5)
    via(cell, "Metal5", "TopMetal1", *port)

    # BAND BUFFER
    # Two inverters right of the LOWG buffer, in its well and on its vdd rail and vss rail
    well = box["vdd@well"]
    first = well[2] + 2.4
    second = first + 2.0
    buffer_y = RAIL + 0.4 + max(sizes[name]["w"] * 1e6 / sizes[name].get("ng", 1) for name in ("XMin_n", "XMdrv_n"))
    first_pmos, band_pad, band_b = inverter(library, cell, sizes, "XMin_p", "XMin_n", first, buffer_y)
    pmos, drive_pad, bon = inverter(library, cell, sizes, "XMdrv_p", "XMdrv_n", second, buffer_y)
    rect(cell, "Metal1", band_b[0], buffer_y + 0.45, drive_pad[2], buffer_y + 0.75)

    pmos_top = max(strip[3] for strip in first_pmos.metal1 + pmos.metal1)
    well_right = pmos.box[2] - 0.31
    vdd_rail = rect(cell, "Metal1", first - 0.6, pmos_top + 0.3, well_right + 0.3, pmos_top + 1.7)
    rail = box["vdd@rail"]
    if vdd_rail[1] < rail[1] or vdd_rail[3] > rail[3]:
        raise RuntimeError("dewal_band: the BAND buffer's vdd rail misses the LOWG buffer's")
    rect(cell, "Metal1", rail[2] - 0.3, vdd_rail[1], vdd_rail[0] + 0.3, vdd_rail[3])
    place(cell, kit_cell(library, "ntap1", w=um((well_right - first) * 1e-6), l="1u"), first, pmos_top + 0.7)
    rect(cell, "NWell", well[2] - 0.3, buffer_y + GAP - 0.31, well_right + 0.31, pmos_top + 2.0)
    for shapes in (first_pmos, pmos):
        for strip in sorted(shapes.metal1)[0::2]:
            rect(cell, "Metal1", strip[0], strip[3], strip[2], vdd_rail[1])

    # band: pad up to Metal4, out to the left edge between the lowg and vdd pins
    lowg, vdd = box["lowg"], box["vdd"]
    line = (centre_y((0, lowg[3], 0, vdd[1])) - 0.7, centre_y((0, lowg[3], 0, vdd[1])) + 0.7)
    via(cell, "Metal1", "Metal4", band_pad[0] - 0.02, band_pad[1] - 0.05, band_pad[2] + 0.02, band_pad[3] + 0.05)
    rect(cell, "Metal4", band_pad[0] - 0.02, band_pad[1] - 0.05, band_pad[2] + 0.02, line[1])
    band = rect(cell, "Metal4", 0, line[0], band_pad[2] + 0.02, line[1])

    # BON
    # Metal2 from the driver. East along the bottom, one branch rises left of XMp to its gate, and the
    # other passes Msw1's right edge, rises beside C_s3, runs along the seam under C_res and reaches
    # XMres's gate from the right, clear of fb and xr. West, under the two buffers' gate bars, a third
    # rises left of the range switch to XMl's gate.
    pad = rect(cell, "Metal1", bon[0] - 0.07, buffer_y + 0.35, bon[2] + 0.07, buffer_y + 0.85)
    via(cell, "Metal1", "Metal2", *pad)
    near = box["on@near"]
    riser = (xmp.box[0] - 0.3 - LINE, xmp.box[0] - 0.3)
    east = (plate[0] - 0.45 - LINE, plate[0] - 0.45)
    if riser[1] > near[0] - SPACE or east[0] < box["fb@switch"][2] + 0.25:
        raise RuntimeError("dewal_band: the bon line runs into Msw1 or its gate line")
    rect(cell, "Metal2", pad[0], buffer_y + 0.4, east[1], buffer_y + 0.8)
    bar = rf_gate(cell, xmp, riser[0])
    rect(cell, "Metal2", riser[0], buffer_y + 0.4, riser[1], bar[3])
    along = (plate[3] + SEAM / 2 - LINE / 2, plate[3] + SEAM / 2 + LINE / 2)
    rect(cell, "Metal2", east[0], buffer_y + 0.4, east[1], along[1])
    up = (xmres.box[2] + 0.5, xmres.box[2] + 0.5 + LINE)
    rect(cell, "Metal2", east[0], along[0], up[1], along[1])
    gate = rf_gate(cell, xmres, up[1])
    rect(cell, "Metal2", up[0], along[0], up[1], gate[3])

    west = (buffer_y - 2.3, buffer_y - 2.0)
    coil_riser = (plate_right + RISER, plate_right + RISER + LINE)
    rect(cell, "Metal2", pad[0], west[0], pad[2], pad[3])
    rect(cell, "Metal2", coil_riser[0], west[0], pad[2], west[1])
    # XMl's gate ring takes bon on its right side, because a bar along its bottom side would lie under
    # the zb foot and put 4 fF more between zb and bon.
    x0, y0, x1, _, ring = xml.gate
    bar = rect(cell, "Metal2", x1 - ring, y0 + 0.8, coil_riser[1], y0 + 1.6)
    via(cell, "Metal1", "Metal2", x1 - ring, bar[1], x1, bar[3], margin=(0.055, 0.05), metals=False)
    rect(cell, "Metal2", coil_riser[0], west[0], coil_riser[1], bar[3])

    # PINS
    pins = {"band": ("Metal4", band), "vss_buf": ("Metal5", (right - PIN, vss_buf[1], right, vss_buf[3])),
            "g1": ("TopMetal1", port)}
    for name, (layer, shape) in pins.items():
        label(cell, layer, name, centre_x(shape), centre_y(shape))
    pins["vss@guard"] = ("Metal3", (guard_riser[0], top, guard_riser[2], top + PIN))
    pins["vss@resistor"] = ("Metal3", (resistor_riser[0], top, resistor_riser[2], top + PIN))
    pins["vss@za"] = ("Metal3", za_far)
    pins["vss@zb"] = ("Metal3", zb_far)
    pins["vss@switch"] = ("Metal3", guard_tie)
    pins["vss@strap"] = ("Metal3", strap_tie)
    return Block(cell, pins)


if __name__ == "__main__":
    import dewal_core

    # The coil boost needs the input stage's pins, so the block is drawn inside the core and written alone.
    core = gdstk.Library()
    dewal_core.draw(core)
    block = next(cell for cell in core.cells if cell.name == "dewal_band")
    library = gdstk.Library()
    library.add(block, *block.dependencies(True))
    library.write_gds(str(ROOT / "build" / "gds" / "dewal_band.gds"))
    print(block.bounding_box())
