import gdstk

from devices import ROOT, Block, cuts, kit_cell, label, rect, rf_plan, rf_size, schematic, um, via
from kit_wiring import (PLATE, capacitor, centre_x, centre_y, contact_up, device_shapes, place, resistor, rf_gate,
                        rf_strap, rf_transistor)
from range_switch import GAP, PIN, RAIL, inverter

LINE = 0.3          # bon, fb and the gate lines
SEAM = 1.6          # C_s3 to C_res, with the bon line along the middle
SPACE = 0.8         # between neighbouring devices
STRAP = (0.18, 4.68)    # vss_buf strap, from XMres's bottom edge
END_LINE = 0.44     # XMres's drain and source lines


def gate_contact(cell, finger, level):
    """Poly pad, contact and a Metal1 and Metal2 pad above a plain nmos finger, centred at y = level."""
    middle = centre_x(finger)
    rect(cell, "GatPoly", middle - 0.15, finger[3] - 0.08, middle + 0.15, level + 0.15)
    rect(cell, "Cont", middle - 0.08, level - 0.08, middle + 0.08, level + 0.08)
    via(cell, "Metal1", "Metal2", middle - 0.145, level - 0.145, middle + 0.145, level + 0.145)
    rect(cell, "Metal1", middle - 0.145, level - 0.26, middle + 0.145, level + 0.145)     # 0.09 um2 (M1.d)


def draw(library, plan, anchors):
    """The band block in the range switch's frame; anchors are the range switch's pins."""
    sizes = schematic(ROOT / "ip" / "dewal_band.spice")
    cell = gdstk.Cell("dewal_band")
    library.add(cell)
    box = {name: value for name, (_, value) in anchors.items()}
    top = box["d2"][1]

    # FEEDBACK ELEMENTS
    # They sit under C_s1, left of R_f_lo and over the fc tab, so that fa, fb and fc stay within
    # a few um: XRp beside R_f_lo, XMp left of it, XMh left of XMp and XRh under the fc tab.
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

    # fb: XMp's source strap and XMh's drain on a line under XMp into R_f_lo's fb strap
    fb_line = (xmp.box[1] - 1.0, xmp.box[1] - 1.0 + LINE)
    rf_strap(cell, xmp, 0, left, split - 0.12, bottom=fb_line[0])

    # XMp's guard ring drops to Msw1's guard on Metal1
    guard = box["vss@guard"]
    tie = max(guard[0], xmp.guard[0]) + 0.3
    rect(cell, "Metal1", tie, guard[1], tie + 0.32, xmp.guard[1] + xmp.guard[4])

    # XMh with its gate contact above, left of XMp
    high_size = sizes["XMh"]
    params = dict(w=um(high_size["w"]), l=um(high_size["l"]), ng=int(high_size.get("ng", 1)))
    probe = device_shapes(library, None, "nmos", 0, 0, **params)
    gate_level = xmp.gate[1] + xmp.gate[4] / 2
    xmh = device_shapes(library, cell, "nmos", xmp.box[0] - SPACE - probe.box[2],
                        gate_level - 0.55 - max(strip[3] for strip in probe.metal1), **params)
    zh_strip, fb_strip = sorted(xmh.metal1)
    gate_contact(cell, xmh.poly[0], gate_level)
    tab = (centre_x(fb_strip) - 0.145, fb_line[0], centre_x(fb_strip) + 0.145, fb_line[1])
    rect(cell, "Metal1", *tab)
    via(cell, "Metal1", "Metal3", *tab, margin=(0.05, 0.055))
    rect(cell, "Metal2", centre_x(tab) - 0.2, centre_y(tab) - 0.2, centre_x(tab) + 0.2, centre_y(tab) + 0.2)
    rect(cell, "Metal3", tab[0], fb_line[0], box["fb@strap"][0] + LINE, fb_line[1])

    # XRh from zh under XMh to the fc tab, under the tab unless a taller XMh pushes it lower
    fc = box["fc@tab"]
    probe = resistor(library, None, "rppd", sizes["XRh"], 0, 0, rotation=90)
    xrh = resistor(library, cell, "rppd", sizes["XRh"], centre_x(zh_strip) - centre_x(probe.heads[0]),
                   min(centre_y(fc) - centre_y(probe.heads[0]), xmh.box[1] - SPACE - probe.box[3]), rotation=90)
    zh_head, fc_head = xrh.heads
    rect(cell, "Metal1", zh_strip[0], zh_head[1], zh_strip[2], zh_strip[1])
    landing = contact_up(cell, fc_head, "Metal4")
    rect(cell, "Metal4", landing[0] - 0.05, landing[1], landing[2] + 0.05, max(landing[3], fc[1] + 0.2))
    if fc_head[0] < fc[0] or xrh.box[1] < box["on@near"][3] + SPACE:
        raise RuntimeError("dewal_band: XRh does not fit between Msw1's gate line and XMh")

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

    # xr: the drain line up to R_res's head and across to C_res's bottom plate
    contact_up(cell, xr_head, "Metal3")
    rect(cell, "Metal3", xr[0], xr[1], xr[2], xr_head[3])
    rect(cell, "Metal5", cres.metal5[2] - 0.5, xr[1], xr[2], xr[3])

    # vss_buf: a Metal5 strap from the source line, which the core carries to the straight decoupling
    right = xmres.box[2] + 3.0
    vss_buf = rect(cell, "Metal5", source[0], xmres.box[1] + STRAP[0], right, xmres.box[1] + STRAP[1])

    # vss: the guard's top side right of the xr riser, and R_res's far head, rise to the block's top
    x0, y0, x1, y1, ring = xmres.guard
    via(cell, "Metal1", "Metal3", xr[2] + 1.0, y1 - ring, x1, y1, margin=(0.05, 0.065))
    guard_riser = rect(cell, "Metal3", x1 - 0.8, y1 - ring, x1, top + PIN)
    contact_up(cell, far_head, "Metal3")
    resistor_riser = rect(cell, "Metal3", far_head[0] - 0.05, far_head[1], far_head[2] + 0.05, top + PIN)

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
    # Metal2 from the driver east along the bottom. One branch rises left of XMh to the gates of XMh
    # and XMp. The other passes Msw1's right edge, rises beside C_s3, runs along the seam under C_res
    # and reaches XMres's gate from the right, clear of fb and xr.
    pad = rect(cell, "Metal1", bon[0] - 0.07, buffer_y + 0.35, bon[2] + 0.07, buffer_y + 0.85)
    via(cell, "Metal1", "Metal2", *pad)
    riser = (xmh.box[0] - SPACE - LINE, xmh.box[0] - SPACE)
    east = (plate[0] - 0.45 - LINE, plate[0] - 0.45)
    if riser[1] > box["on@near"][0] - SPACE or east[0] < box["fb@switch"][2] + 0.25:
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

    # PINS
    pins = {"band": ("Metal4", band), "vss_buf": ("Metal5", (right - PIN, vss_buf[1], right, vss_buf[3]))}
    for name, (layer, shape) in pins.items():
        label(cell, layer, name, centre_x(shape), centre_y(shape))
    pins["vss@guard"] = ("Metal3", (guard_riser[0], top, guard_riser[2], top + PIN))
    pins["vss@resistor"] = ("Metal3", (resistor_riser[0], top, resistor_riser[2], top + PIN))
    return Block(cell, pins)


if __name__ == "__main__":
    import range_switch

    library = gdstk.Library()
    sizes = schematic(ROOT / "ip" / "dewal_range.spice") | schematic(ROOT / "ip" / "dewal_band.spice")
    plan = rf_plan(sizes, "Msw1", "Msw2", "Mres", "Mp")
    switch = range_switch.draw(library, plan)
    block = draw(library, plan, switch.pins)
    both = gdstk.Cell("dewal_range_band")
    both.add(gdstk.Reference(switch.cell), gdstk.Reference(block.cell))
    library.add(both)
    library.write_gds(str(ROOT / "build" / "gds" / "dewal_band.gds"))
    print(block.cell.bounding_box(), block.pins)
