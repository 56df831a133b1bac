import gdstk

from devices import ROOT, Block, kit_cell, label, rect, rf_plan, rf_size, schematic, um, via
from kit_wiring import (PLATE, capacitor, centre_x, centre_y, contact_up, device_shapes, place, resistor, rf_gate,
                        rf_guard, rf_strap, rf_transistor, stack)

RAIL = 3.0      # vss rail along the bottom edge
PIN = 2.0       # depth of a pin box
GAP = 1.2       # between the inverters' nmos and pmos rows
CLEAR = 1.0     # above Msw1's cell, below R_f_lo and the fc tab
RETURN = (0.5, 5.3)     # vss_buf strap over the rail, under Msw2


def inverter(library, cell, sizes, pmos_name, nmos_name, left, middle):
    """One LOWG inverter, nmos tops at y = middle and pmos above the gate bar; returns pmos, input pad, output."""
    p_size, n_size = sizes[pmos_name], sizes[nmos_name]
    p_fingers, n_fingers = int(p_size.get("ng", 1)), int(n_size.get("ng", 1))
    pmos = device_shapes(library, cell, "pmos", left, middle + GAP, w=um(p_size["w"]), l=um(p_size["l"]),
                         ng=p_fingers)
    nmos = device_shapes(library, cell, "nmos", left, middle - n_size["w"] * 1e6 / n_fingers,
                         w=um(n_size["w"]), l=um(n_size["l"]), ng=n_fingers)

    # gate bar and contact
    fingers = pmos.poly + nmos.poly
    for finger in fingers:
        rect(cell, "GatPoly", finger[0], middle + 0.1, finger[2], middle + GAP - 0.1)
    rect(cell, "GatPoly", left - 0.55, middle + 0.45, max(finger[2] for finger in fingers), middle + 0.75)
    rect(cell, "Cont", left - 0.47, middle + 0.52, left - 0.31, middle + 0.68)
    pad = rect(cell, "Metal1", left - 0.57, middle + 0.45, left - 0.21, middle + 0.75)

    # drains joined, sources to vss
    drain = sorted(nmos.metal1)[1]
    output = rect(cell, "Metal1", drain[0], middle, drain[2], middle + GAP)
    for strip in sorted(nmos.metal1)[0::2]:
        rect(cell, "Metal1", strip[0], RAIL, strip[2], strip[3])
    return pmos, pad, output


def draw(library, plan):
    sizes = schematic(ROOT / "ip" / "dewal_range.spice")
    cell = gdstk.Cell("dewal_range")
    library.add(cell)

    # ROWS
    msw1_size = rf_size(sizes, plan, "Msw1")
    msw2_size = rf_size(sizes, plan, "Msw2")
    rsw3_y = RAIL + 1.0
    msw2_y = RAIL + 2.5
    rsh_y = msw2_y + 1.5
    rsh_top = rsh_y + resistor(library, None, "rppd", sizes["XRsh"], 0, 0).heads[1][3]
    width = {name: sizes[name]["w"] * 1e6 for name in ("XCs1", "XCs2", "XCs3")}

    # LOWG BUFFER
    # The left edge keeps 4 um for the vss spine and the lowg landing.
    first, second = 4.6, 6.6
    buffer_y = RAIL + 0.4 + max(sizes[name]["w"] * 1e6 / sizes[name].get("ng", 1) for name in ("XMin_n", "XMdrv_n"))
    first_pmos, lowg_pad, lowg_b = inverter(library, cell, sizes, "XMin_p", "XMin_n", first, buffer_y)
    pmos, drive_pad, on = inverter(library, cell, sizes, "XMdrv_p", "XMdrv_n", second, buffer_y)
    rect(cell, "Metal1", lowg_b[0], buffer_y + 0.45, drive_pad[2], buffer_y + 0.75)

    # vdd rail, ntap1 and well
    pmos_top = max(strip[3] for strip in first_pmos.metal1 + pmos.metal1)
    well_right = pmos.box[2] - 0.31
    vdd_rail = rect(cell, "Metal1", first - 0.6, pmos_top + 0.3, well_right + 0.3, pmos_top + 1.7)
    place(cell, kit_cell(library, "ntap1", w=um((well_right - first) * 1e-6), l="1u"), first, pmos_top + 0.7)
    well = rect(cell, "NWell", first - 0.31, buffer_y + GAP - 0.31, well_right + 0.31, pmos_top + 2.0)
    for shapes in (first_pmos, pmos):
        for strip in sorted(shapes.metal1)[0::2]:
            rect(cell, "Metal1", strip[0], strip[3], strip[2], vdd_rail[1])
    via(cell, "Metal1", "Metal4", vdd_rail[0], vdd_rail[1], vdd_rail[0] + 1.0, vdd_rail[3])
    vdd = rect(cell, "Metal4", 0, vdd_rail[1] - 0.3, vdd_rail[0] + 1.0, vdd_rail[1] + PIN - 0.3)

    # lowg and on landings
    via(cell, "Metal1", "Metal4", lowg_pad[0] - 0.02, lowg_pad[1] - 0.05, lowg_pad[2] + 0.02, lowg_pad[3] + 0.05)
    lowg = rect(cell, "Metal4", 0, centre_y(lowg_pad) - PIN / 2, lowg_pad[2] + 0.02, centre_y(lowg_pad) + PIN / 2)
    on_pad = rect(cell, "Metal1", on[0] - 0.07, buffer_y + 0.35, on[2] + 0.07, buffer_y + 0.85)
    via(cell, "Metal1", "Metal4", *on_pad)

    # FEEDBACK SWITCH
    rsw2_y = vdd[3] + 2.0
    rsw1_y = rsw2_y + 2.0
    probe = rf_transistor(library, None, msw1_size, int(msw1_size["ng"]), 0, 0)
    msw1_top = rsw1_y + 2.5 + probe.box[3]
    rflo_probe = resistor(library, None, "rppd", sizes["XRflo"], 0, 0)

    # CAPACITORS
    # C_s2 and C_s1 hang from one top line above Msw1, C_s1 with R_f_lo under it and C_s2 with the
    # fc tab. C_s3 sits on R_sh, so that fd stays short, and d2's bridge reaches down to it.
    # C_s2 stands 3 um off C_s1, because their top plates are g1 and d2. At 0.6 um the facing
    # edges put 1.1 fF from d2 back to g1, and at 3 um 0.6 fF.
    rflo_height = rflo_probe.heads[1][3] - rflo_probe.box[1]
    top = max(rsh_top + 0.7 + width["XCs3"] + 2 * PLATE,
              msw1_top + CLEAR + rflo_height + 1.0 + width["XCs1"] + 2 * PLATE,
              msw1_top + CLEAR + 1.3 + width["XCs2"] + 2 * PLATE)
    caps = {}
    x = 1.0
    for name in ("XCs2", "XCs1", "XCs3"):
        y = rsh_top + 0.7 + PLATE if name == "XCs3" else top - PLATE - width[name]
        caps[name] = capacitor(library, cell, sizes[name], x + PLATE, y)
        x += width[name] + 2 * PLATE + (3.0 if name == "XCs2" else PLATE)
    cs1, cs2, cs3 = caps["XCs1"], caps["XCs2"], caps["XCs3"]

    # top plates to the pins
    middle = (cs1.metal5[2] + cs3.metal5[0]) / 2
    d2 = stack(cell, "Metal4", "TopMetal1", (middle - 1.5, top + PLATE, middle + 1.5, top + PLATE + PIN))
    bridge = rect(cell, "TopMetal1", cs1.topmetal1[2] - 4, cs3.topmetal1[3] - 3, cs3.topmetal1[0] + 4, d2[3])
    middle = centre_x(cs2.metal5)
    g1 = stack(cell, "Metal4", "TopMetal1", (middle - 1.5, top + PLATE, middle + 1.5, d2[3]))
    rect(cell, "TopMetal1", g1[0], cs2.topmetal1[3] - 3, g1[2], g1[3])

    msw1 = rf_transistor(library, cell, msw1_size, int(msw1_size["ng"]), cs3.metal5[0] - 1.0 - probe.box[2],
                         rsw1_y + 2.5)
    drop = msw1.box[0] - 2.0     # guard ring to vss, clear of the gate run
    left, _, end, _ = msw1.strips[0]
    split = (left + end) / 2
    source = (left, split - 0.12)
    drain = (split + 0.12, end)

    probe = resistor(library, None, "rppd", sizes["XRsw1"], 0, 0, rotation=90)
    rsw1 = resistor(library, cell, "rppd", sizes["XRsw1"], sum(drain) / 2 - centre_x(probe.heads[0]), rsw1_y,
                    rotation=90)
    rsw2 = resistor(library, cell, "rppd", sizes["XRsw2"], sum(source) / 2 - centre_x(probe.heads[0]), rsw2_y,
                    rotation=90)
    probe = resistor(library, None, "rppd", sizes["XRflo"], 0, 0)
    rflo = resistor(library, cell, "rppd", sizes["XRflo"], sum(drain) / 2 - centre_x(probe.heads[0]),
                    cs1.metal5[1] - 1.0 - probe.heads[1][3])

    # fb strap, R_f_lo into C_s1
    fb = rf_strap(cell, msw1, 1, *drain, bottom=rsw1.heads[0][1], top=rflo.heads[0][3])
    contact_up(cell, rsw1.heads[0], "Metal3")
    contact_up(cell, rflo.heads[0], "Metal3")
    contact_up(cell, rflo.heads[1], "Metal2")
    via(cell, "Metal2", "Metal5", *rflo.heads[1][:3], cs1.metal5[1] + 0.4)

    # fc strap into C_s2
    fc_top = cs2.metal5[1] - 0.3
    rf_strap(cell, msw1, 0, *source, bottom=rsw2.heads[0][1], top=fc_top)
    contact_up(cell, rsw2.heads[0], "Metal3")
    via(cell, "Metal3", "Metal4", source[0], fc_top - 1.0, source[1], fc_top)
    tab = (cs2.metal5[2] - 3.6, fc_top - 1.0, cs2.metal5[2] - 0.6, fc_top)
    rect(cell, "Metal4", tab[0], tab[1], source[1], tab[3])
    via(cell, "Metal4", "Metal5", *tab)
    rect(cell, "Metal5", tab[0], tab[1], tab[2], cs2.metal5[1] + 0.1)

    # LOAD SHUNT
    msw2 = rf_transistor(library, cell, msw2_size, int(msw2_size["ng"]), cs3.metal5[0] + 0.5, msw2_y)
    left, _, end, _ = msw2.strips[0]
    split = (left + end) / 2

    # fe strap down to R_sw3, whose far head drops into the rail
    probe = resistor(library, None, "rppd", sizes["XRsw3"], 0, 0, rotation=90)
    rsw3 = resistor(library, cell, "rppd", sizes["XRsw3"], (split + 0.12 + end) / 2 - centre_x(probe.heads[1]),
                    rsw3_y, rotation=90)
    fe = rf_strap(cell, msw2, 1, split + 0.12, end, bottom=rsw3.heads[1][1])
    contact_up(cell, rsw3.heads[1], "Metal3")
    head = rsw3.heads[0]
    rect(cell, "Metal1", head[0], 1.0, head[2], head[3])
    # The rail runs on to R_sw3's far head, which lies past C_s3 once C_s3 is narrower than R_sw3 is long
    right = max(cs3.metal5[2], rsw3.box[2])

    # VSS_BUF
    # Msw2's sources return on vss_buf through a Metal4 and Metal5 strap over the rail to the block's
    # right edge, where the core carries it on to the straight decoupling. Its guard ring stays on vss
    # and drops to the rail on Metal1, because Magic joins any two grounds that both tap the substrate.
    x0, y0, _, _, ring = msw2.guard
    rect(cell, "Metal1", x0, 1.0, rsw3.box[0] - 0.3, y0 + ring)
    source = rf_strap(cell, msw2, 0, left, split - 0.12)
    via(cell, "Metal3", "Metal5", *source)
    strap = stack(cell, "Metal4", "Metal5", (source[0], RETURN[0], right, RETURN[1]))
    for metal in ("Metal4", "Metal5"):
        rect(cell, metal, source[0], strap[1], source[2], source[3])
    vss_buf = (right - PIN, strap[1], right, strap[3])

    # R_sh from fe into C_s3
    rsh = resistor(library, cell, "rppd", sizes["XRsh"], msw2.box[2] + 1.2, rsh_y)
    lower, upper = rsh.heads
    contact_up(cell, lower, "Metal3")
    rect(cell, "Metal3", fe[0], lower[1], lower[2], lower[3])
    contact_up(cell, upper, "Metal2")
    via(cell, "Metal2", "Metal5", upper[0], upper[1], upper[2], cs3.metal5[1] + 0.4)

    # SWITCH GATES
    near = rf_gate(cell, msw1, drop - 2.0)
    far = rf_gate(cell, msw2, cs3.metal5[0] - 1.5)
    near = stack(cell, "Metal2", "Metal4", (drop - 2.0, centre_y(near) - 0.4, drop - 1.2, centre_y(near) + 0.4))
    far = stack(cell, "Metal2", "Metal4", (far[0], centre_y(far) - 0.4, far[0] + 0.8, centre_y(far) + 0.4))
    run = (far[1] - 0.1, far[3] + 0.1)
    rect(cell, "Metal4", on_pad[0], run[0], far[2], run[1])
    rect(cell, "Metal4", on_pad[0], run[0], on_pad[2], on_pad[3])
    rect(cell, "Metal4", near[0], run[0], near[2], near[3])

    # VSS
    rail = stack(cell, "Metal1", "Metal3", (0, 0, right, RAIL))
    place(cell, kit_cell(library, "ptap1", w=um((right - 2.0) * 1e-6), l="1u"), 1.0, 1.0)

    # Msw1 guard drop
    guard = rf_guard(cell, msw1, top="Metal2")
    rect(cell, "Metal2", drop, guard[1], guard[0], guard[3])
    via(cell, "Metal2", "Metal3", drop, guard[1], drop + 0.8, guard[3], margin=(0.05, 0.065))
    rect(cell, "Metal3", drop, 1.0, drop + 0.8, guard[3])

    # spine for R_sw1 and R_sw2
    rect(cell, "Metal3", 1.0, 1.0, 2.5, rsw1.heads[1][3])
    for rsw in (rsw1, rsw2):
        head = contact_up(cell, rsw.heads[1], "Metal3")
        rect(cell, "Metal3", 1.0, head[1], head[2], head[3])

    # PINS
    pins = {"d2": ("Metal4", d2), "g1": ("Metal4", g1), "lowg": ("Metal4", lowg), "vdd": ("Metal4", vdd),
            "vss": ("Metal3", rail), "vss_buf": ("Metal5", vss_buf)}
    for name, (layer, box) in pins.items():
        label(cell, layer, name, centre_x(box), centre_y(box))

    # ANCHORS
    # The band block is drawn in this block's frame, on these nodes and around these shapes.
    x0, _, x1, y1, ring = msw1.guard
    pins.update({"fa@plate": ("Metal5", cs1.metal5), "fa@resistor": ("GatPoly", rflo.box),
                 "fb@strap": ("Metal3", fb), "fd@plate": ("Metal5", cs3.metal5), "d2@bridge": ("TopMetal1", bridge),
                 "g1@plate": ("TopMetal1", cs2.topmetal1), "on@near": ("Metal2", near),
                 "fb@switch": ("Activ", msw1.box), "vss@guard": ("Metal1", (x0, y1 - ring, x1, y1)),
                 "vdd@rail": ("Metal1", vdd_rail), "vdd@well": ("NWell", well)})
    return Block(cell, pins)


if __name__ == "__main__":
    library = gdstk.Library()
    block = draw(library, rf_plan(schematic(ROOT / "ip" / "dewal_range.spice"), "Msw1", "Msw2"))
    library.write_gds(str(ROOT / "build" / "gds" / "dewal_range.gds"))
    print(block.cell.bounding_box(), block.pins)
