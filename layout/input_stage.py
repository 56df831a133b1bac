import math

import gdstk

from devices import LAYER, ROOT, Block, boxes, cuts, kit_cell, label, rect, rf_size, schematic, um, via

# RFNMOS CELL
# Edges inside the kit's rfnmos cell from its lower left corner (um).
GUARD = 0.03                 # guard ring's Activ and Metal1
GATE_RING = (0.71, 1.01)     # gate ring's Metal1, outer and inner edge

# CELL WIRING
STACK, OUT = 0.72, 0.44      # Metal2 lines across the stripes
CLEAR = 0.30                 # between a cell's lines and the gate bus
CHANNEL = 4.0                # between the mirrored rows
BUS = 2.2                    # outer bus beyond the cell edge
TM1_SPACE = 1.64
TM1_OVER = 0.32              # TopMetal1 beyond a stacked line, for TopVia1's enclosure

# FLOORPLAN
VSS_STRAP = 2.0
EDGE = 3.0                   # M1's rows from the left edge
SPINE = 5.1                  # R_f and R_G beyond M1's rows
G1_BAR = 1.8

# VB1 REPLICA
REPLICA_LINE = 0.55          # vb1 riser's centre left of the spine
REPLICA_GATE = 0.25          # gate contact's centre beyond the poly end
REPLICA_PITCH = 1.41         # M1r to M2r


def draw(library, plan):
    """{'dewal_input': Block, 'dewal_load': Block}; plan['M1'] and plan['M2'] are (cells, fingers)."""
    netlist = schematic(ROOT / "ip" / "dewal_input.spice")
    load = schematic(ROOT / "ip" / "dewal_load.spice")
    return {"dewal_input": _input(library, plan, netlist), "dewal_load": _load(library, load["XRl"])}


# DEVICES
def _rf(library, netlist, name, plan):
    """One cell of a transistor as the kit's rfnmos, after checking the plan against the schematic.

    The kit's Metal2 over the source and drain stripes is left off. With it, Magic's extraction
    put 84 fF on d2 rather than 64 fF, most of it between M2's interleaved stripes.
    """
    cells, fingers = plan[name]
    size = rf_size(netlist, plan, name)
    return kit_cell(library, "rfnmos", w=um(size["w"]), l=um(size["l"]), ng=fingers, Met2Cont="No"), cells


def _passive(library, device):
    pcell = {"cap_cmim": "cmim", "rppd": "rppd"}[device["model"]]
    return kit_cell(library, pcell, w=um(device["w"]), l=um(device["l"]))


def _place(top, device, x, y):
    """A reference with its bounding box's lower left corner at (x, y); returns its origin."""
    (left, bottom), _ = device.bounding_box()
    top.add(gdstk.Reference(device, (x - left, y - bottom)))
    return x - left, y - bottom


def _size(device):
    (x0, y0), (x1, y1) = device.bounding_box()
    return x1 - x0, y1 - y0


# MIRRORED ROWS
def _rows(top, device, count, x0, y0, stack):
    """A transistor's cells in two rows, mirrored about a channel that carries their gates.

    Each cell has two Metal2 lines across its stripes. The left one takes the stripes of parity
    stack (0 sources, 1 drains) up a via stack to TopMetal1 over the row. The right one takes the
    others out past the row's outer edge, where the caller draws their bus. Five alternating
    lines a cell put 64 fF on d2, these two 48 fF, and the stripes add under 0.1 ohm.
    """
    width, height = _size(device)
    inner = GATE_RING[1]
    stripes = sorted((box for box in (polygon.bounding_box() for polygon in device.polygons
                                      if (polygon.layer, polygon.datatype) == LAYER["Metal1"])
                      if box[0][0] >= inner and box[1][0] <= width - inner
                      and box[0][1] >= inner and box[1][1] <= height - inner), key=lambda box: box[0][1])
    start, end = stripes[0][0][0], stripes[0][1][0]
    lines = [(start - 0.02, start - 0.02 + STACK, stack), (end + 0.02 - OUT, end + 0.02, 1 - stack)]
    columns = math.ceil(count / 2)
    top_y = y0 + height + CHANNEL
    rows = [(y0, False, columns), (top_y, True, count - columns)]

    for row_y, flipped, cells in rows:
        for column in range(cells):
            x = x0 + column * width
            top.add(gdstk.Reference(device, (x, row_y + height if flipped else row_y), x_reflection=flipped))
            _wire(top, stripes, lines, width, height, x, row_y, flipped)
        for column in range(1, cells):
            x = x0 + column * width
            for layer in ("Activ", "Metal1"):
                rect(top, layer, x - GUARD, row_y + GUARD, x + GUARD, row_y + height - GUARD)

    # TopMetal1 over each row's stacked lines
    low, high = _span(stripes, stack)
    strips = []
    for row_y, flipped, cells in rows:
        y_low, y_high = low - TM1_OVER, high + TM1_OVER
        if flipped:
            y_low, y_high = height - y_high, height - y_low
        strips.append(rect(top, "TopMetal1", x0 + lines[0][0] - TM1_OVER, row_y + y_low,
                           x0 + (cells - 1) * width + lines[0][1] + TM1_OVER, row_y + y_high))

    # gates: the rings' inner sides on Metal2, with Metal3 and Metal4 between the rows
    reach = max(_span(stripes, parity)[1] for parity in (0, 1)) + CLEAR
    x_low, x_high = x0 + inner, x0 + columns * width - inner
    gate = rect(top, "Metal2", x_low, y0 + height - inner, x_high, top_y + inner)
    via(top, "Metal2", "Metal4", x_low, y0 + reach, x_high, top_y + height - reach)
    return {"x1": x0 + columns * width, "top": top_y, "gate": gate, "strips": strips,
            "middle": x0 + columns * width / 2}


def _span(stripes, parity):
    """Lowest and highest y of the stripes of one parity, as the Metal2 line over them."""
    mine = [box for index, box in enumerate(stripes) if index % 2 == parity]
    return mine[0][0][1] - 0.005, mine[-1][1][1] + 0.005


def _wire(top, stripes, lines, width, height, x, y, flipped):
    def box(x_low, y_low, x_high, y_high):
        if flipped:
            y_low, y_high = height - y_low, height - y_high
        return x + x_low, y + y_low, x + x_high, y + y_high

    for index, (x_low, x_high, parity) in enumerate(lines):
        for (s_x0, s_y0), (s_x1, s_y1) in stripes[parity::2]:
            cuts(top, "Via1", *box(max(x_low, s_x0) + 0.05, s_y0 + 0.045, min(x_high, s_x1) - 0.05, s_y1 - 0.045))
        low, high = _span(stripes, parity)
        if index == 0:
            via(top, "Metal2", "Metal5", *box(x_low, low, x_high, high))
            cuts(top, "TopVia1", *box(x_low + 0.1, low + 0.1, x_high - 0.1, high - 0.1))
        else:
            rect(top, "Metal2", *box(x_low, -0.5, x_high, high))
            via(top, "Metal2", "Metal3", *box(x_low, -0.5, x_high, 0.5))

    outer, inner = GATE_RING
    cuts(top, "Via1", *box(inner + 0.05, height - inner + 0.055, width - inner - 0.05, height - outer - 0.055))


# DEWAL_INPUT
def _input(library, plan, netlist):
    top = gdstk.Cell("dewal_input")
    m1, m1_cells = _rf(library, netlist, "M1", plan)
    m2, m2_cells = _rf(library, netlist, "M2", plan)
    c_in, c_f = _passive(library, netlist["XCin"]), _passive(library, netlist["XCf"])
    r_g, r_f = _passive(library, netlist["XRg"]), _passive(library, netlist["XRf"])
    cell_width, cell_height = _size(m1)
    in_width = _size(c_in)[0]
    pins = {}

    # FLOORPLAN
    # Bottom to top: vss strap, d1 bus, M1 and M2 in rows about their gate channels, d1 bus,
    # then C_in and C_f. Left to right: M1, a spine with R_f, R_G and the g1 and vcas risers,
    # then M2 under C_f. C_in ends at the spine and grows to the left, past the block's edge
    # and over the core's margin, so that its size moves neither the spine nor M2 and d2.
    y0 = VSS_STRAP + 0.4 + BUS - 0.6
    rows_top = y0 + 2 * cell_height + CHANNEL
    mim_y = rows_top + BUS + 1.2
    res_x = EDGE + math.ceil(m1_cells / 2) * cell_width + SPINE
    in_x = res_x - 0.8 - in_width
    rf_width, rg_width = netlist["XRf"]["w"] * 1e6, netlist["XRg"]["w"] * 1e6
    link = (res_x + rf_width + 0.8, res_x + rf_width + 1.8)
    vcas = (link[1] + 0.6, link[1] + 1.4)
    m2_x = max(vcas[1] + 0.6, EDGE + math.ceil(m1_cells / 2) * cell_width + 4.0)

    # TRANSISTORS
    m1_rows = _rows(top, m1, m1_cells, EDGE, y0, 0)
    m2_rows = _rows(top, m2, m2_cells, m2_x, y0, 1)
    d1_x1 = m2_rows["x1"] + 2.8
    right = max(d1_x1, m2_x + _size(c_f)[0]) + 1.0

    # d1: outer buses, joined past M2
    bottom_bus = (EDGE, VSS_STRAP + 0.4, d1_x1, y0 + 0.6)
    top_bus = (EDGE, rows_top - 0.6, d1_x1, rows_top + BUS)
    for bus in (bottom_bus, top_bus):
        via(top, "Metal3", "Metal4", *bus)
    for layer in ("Metal3", "Metal4"):
        rect(top, layer, d1_x1 - 1.4, bottom_bus[1], d1_x1, top_bus[3])

    # vss: strap along the bottom, bars at both ends of the rows to their guard rings
    via(top, "Metal1", "Metal2", 0.0, 0.0, right, VSS_STRAP)
    for x_low, x_high in ((EDGE - 1.0, EDGE + 0.35), (m2_rows["x1"] - 0.35, m2_rows["x1"] + 1.0)):
        rect(top, "Metal1", x_low, 0.0, x_high, rows_top - GUARD)
    pins["vss"] = ("Metal2", (0.0, 0.0, right, VSS_STRAP))

    # s1: TopMetal2 over M1's rows, out to the left edge near the bottom
    low_strip, high_strip = m1_rows["strips"]
    for strip in m1_rows["strips"]:
        via(top, "TopMetal1", "TopMetal2", *strip)
    rect(top, "TopMetal2", low_strip[0], low_strip[1], low_strip[2], high_strip[3])
    pins["s1"] = ("TopMetal2", rect(top, "TopMetal2", 0.0, low_strip[1], low_strip[0] + 1.0, low_strip[3]))

    # g1: TopMetal1 trunk in M1's channel from the left edge. It drops to the gate bus over the
    # middle columns only, so that cells placed alike about the middle see the same gate wiring.
    # A 2.4 um drop left 1.27 ohm between the pin and all of M1's gates (Magic's via resistance),
    # this one 0.5 ohm.
    trunk = (low_strip[3] + TM1_SPACE, high_strip[1] - TM1_SPACE)
    middle = m1_rows["middle"]
    drop = max(1.2, middle - EDGE - cell_width)
    rect(top, "TopMetal1", 0.0, trunk[0], middle + drop, trunk[1])
    via(top, "Metal4", "TopMetal1", middle - drop, trunk[0], middle + drop, trunk[1])
    rect(top, "TopMetal1", 0.0, 0.0, G1_BAR, trunk[1])
    pins["g1"] = ("TopMetal1", (0.0, trunk[0], G1_BAR, trunk[1]))
    pins["g1@bottom"] = ("TopMetal1", (0.0, 0.0, G1_BAR, VSS_STRAP))
    gate = m1_rows["gate"]
    level = (gate[1] + gate[3]) / 2
    rect(top, "Metal2", gate[2], level - 0.75, link[1], level + 0.75)

    # PASSIVES
    in_origin = _place(top, c_in, in_x, mim_y)
    f_origin = _place(top, c_f, m2_x, mim_y)
    reach = mim_y + _size(c_f)[1]       # vb1 and vcas leave at C_f's top, where the bias block stands beside C_in

    # vcas: from M2's gate bus up to C_f's top
    gate = m2_rows["gate"]
    rect(top, "Metal2", vcas[0], gate[1], gate[0], gate[3])
    rect(top, "Metal2", vcas[0], gate[1], vcas[1], reach)
    pins["vcas"] = ("Metal2", (vcas[0], reach - 1.0, vcas[1], reach))

    # fb: C_f's bottom plate to the lower end of R_f
    rf_origin = (res_x, mim_y + 1.0)
    top.add(gdstk.Reference(r_f, rf_origin))
    lower, upper = _ends(r_f, rf_origin)
    fb = (lower[0], mim_y - 0.1, lower[2], lower[3])
    via(top, "Metal1", "Metal5", *fb)
    rect(top, "Metal5", fb[0], fb[1], m2_x + 1.0, fb[3])

    # R_f's upper end and R_G's lower end meet on g1, which rises in the spine from M1's gate bus
    (_, rg_bottom), _ = r_g.bounding_box()
    rg_origin = (res_x + (rf_width - rg_width) / 2, rf_origin[1] + r_f.bounding_box()[1][1] + 1.0 - rg_bottom)
    top.add(gdstk.Reference(r_g, rg_origin))
    bottom, vb1 = _ends(r_g, rg_origin)
    joint = (upper[0], upper[1], upper[2], bottom[3])
    via(top, "Metal1", "Metal2", *joint)
    rect(top, "Metal2", joint[0], joint[1], link[1], joint[3])
    rect(top, "Metal2", link[0], level - 0.75, link[1], joint[3])

    # vb1: R_G's upper end up to C_f's top
    vb1 = (vb1[0], vb1[1], vb1[2], vb1[3] + 0.5)
    via(top, "Metal1", "Metal2", *vb1)
    rect(top, "Metal2", vb1[0] - 0.2, vb1[1], vb1[2] + 0.2, reach)
    pins["vb1"] = ("Metal2", (vb1[0] - 0.2, reach - 1.0, vb1[2] + 0.2, reach))

    # VB1 REPLICA
    # M1r and M2r sit right of M1's upper row. vb1 comes down to them on Metal2 between C_in and the
    # spine, and vcas crosses the g1 riser on Metal3.
    line = res_x - REPLICA_LINE
    contact = _replica(library, top, netlist, m1_rows, line, vcas)
    rect(top, "Metal2", line - 0.15, contact - 0.15, line + 0.15, vb1[3])
    rect(top, "Metal2", line - 0.15, vb1[1], vb1[0], vb1[3])

    # C_in: rfin on the top plate, lg_in on the bottom plate, both on TopMetal1 at its left edge
    plate = _plate(c_in, in_origin)
    middle = (plate[1] + plate[3]) / 2
    pins["rfin"] = ("TopMetal1", rect(top, "TopMetal1", in_x, middle - 5.0, plate[0] + 1.0, middle + 5.0))
    rect(top, "Metal5", in_x, mim_y - 4.0, in_x + 2.0, mim_y + 2.0)
    pins["lg_in"] = ("TopMetal1", (in_x, mim_y - 4.0, in_x + 2.0, mim_y - 1.0))
    via(top, "Metal5", "TopMetal1", *pins["lg_in"][1])

    # d2: TopMetal1 over M2's rows, up into C_f's top plate, out to the right and bottom edges
    low_strip, high_strip = m2_rows["strips"]
    plate = _plate(c_f, f_origin)
    rect(top, "TopMetal1", low_strip[0], low_strip[1], low_strip[2], plate[1] + 1.0)
    middle = m2_rows["middle"]
    rect(top, "TopMetal1", middle - 1.5, 0.0, middle + 1.5, low_strip[1] + 1.0)
    pins["d2@bottom"] = ("TopMetal1", (middle - 1.5, 0.0, middle + 1.5, VSS_STRAP))
    level = (plate[1] + plate[3]) / 2
    rect(top, "TopMetal1", plate[2] - 1.0, level - 2.0, right, level + 2.0)
    pins["d2"] = ("TopMetal1", (right - 1.0, level - 2.0, right, level + 2.0))

    for name, (layer, box) in pins.items():
        label(top, layer, name.split("@")[0], (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    library.add(top)
    return Block(top, pins)


def _replica(library, top, netlist, m1_rows, line, vcas):
    """M1r with M2r above it, their gates along x like M1's fingers; returns the y of M1r's gate contact.

    line is the x of the vb1 riser, which the caller draws.
    """
    y = m1_rows["top"] + 1.0
    right = line - REPLICA_GATE - 0.18          # the kit's poly runs 0.18 um past Activ
    m1r = _turned(library, top, netlist["XM1r"], right, y)
    m2r = _turned(library, top, netlist["XM2r"], right, y + REPLICA_PITCH)

    # M1r: gate up to the vb1 riser, source down to the vss strap
    _, contact = _gate_contact(top, m1r["gate"], +1)
    source = m1r["source"]
    rect(top, "Metal1", source[0], VSS_STRAP - 0.5, source[0] + 0.4, source[3])

    # r1: M1r's drain to M2r's source
    drain, source = m1r["drain"], m2r["source"]
    rect(top, "Metal1", source[0] + 0.2, drain[1], source[0] + 0.5, source[3])

    # M2r: drain out to the vb1 riser, gate over to the vcas riser
    drain = m2r["drain"]
    middle = (drain[1] + drain[3]) / 2
    rect(top, "Metal1", drain[2], drain[1], line + 0.15, drain[3])
    rect(top, "Metal1", line - 0.15, middle - 0.15, line + 0.15, middle + 0.15)
    cuts(top, "Via1", line - 0.095, middle - 0.095, line + 0.095, middle + 0.095)
    x, level = _gate_contact(top, m2r["gate"], -1)
    via(top, "Metal2", "Metal3", x - 0.2, level - 0.2, x + 0.2, level + 0.2)
    rect(top, "Metal3", x - 0.2, level - 0.2, vcas[1], level + 0.2)
    cuts(top, "Via2", vcas[0] + 0.1, level - 0.1, vcas[1] - 0.1, level + 0.1)
    return contact


def _turned(library, top, device, right, y):
    """A kit nmos turned a quarter turn, its Activ's lower right corner at (right, y).

    Returns its strips and gate finger, the lower strip taken as the source.
    """
    cell = kit_cell(library, "nmos", w=um(device["w"]), l=um(device["l"]), ng=int(device["ng"]))
    (x0, y0), (x1, y1) = max((polygon.bounding_box() for polygon in cell.polygons
                              if (polygon.layer, polygon.datatype) == LAYER["Activ"]),
                             key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    origin = (right + y0, y - x0)
    top.add(gdstk.Reference(cell, origin, rotation=math.pi / 2))

    def turn(box):
        (a, b), (c, d) = box
        return origin[0] - d, origin[1] + a, origin[0] - b, origin[1] + c

    strips = sorted((turn(polygon.bounding_box()) for polygon in cell.polygons
                     if (polygon.layer, polygon.datatype) == LAYER["Metal1"]), key=lambda box: box[1])
    finger = next(turn(polygon.bounding_box()) for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == LAYER["GatPoly"])
    return {"source": strips[0], "drain": strips[-1], "gate": finger}


def _gate_contact(top, finger, side):
    """Poly pad, contact and Via1 past one end of a gate finger along x (+1 right); returns the Via1 centre."""
    level = (finger[1] + finger[3]) / 2
    end = finger[2] if side > 0 else finger[0]
    x = end + side * REPLICA_GATE
    rect(top, "GatPoly", end - side * 0.08, level - 0.15, x + side * 0.22, level + 0.15)
    rect(top, "Cont", x - 0.08, level - 0.08, x + 0.08, level + 0.08)
    rect(top, "Metal1", x - side * 0.15, level - 0.15, x + side * 0.2, level + 0.15)
    cuts(top, "Via1", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
    return x, level


def _ends(resistor, origin):
    """The Metal1 contacts at a placed rppd's lower and upper end."""
    number, datatype = LAYER["Metal1"]
    ends = sorted((polygon.bounding_box() for polygon in resistor.polygons
                   if (polygon.layer, polygon.datatype) == (number, datatype)), key=lambda box: box[0][1])
    return [(x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]) for (x0, y0), (x1, y1) in ends]


def _plate(capacitor, origin):
    """The TopMetal1 top plate of a placed MIM."""
    x0, y0, x1, y1 = boxes(capacitor, "TopMetal1")[0]
    return x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]


# DEWAL_LOAD
def _load(library, device):
    top = gdstk.Cell("dewal_load")
    resistor = _passive(library, device)
    (_, _), (_, height) = resistor.bounding_box()
    length = device["l"] * 1e6
    pad, gap = 1.7, 0.6

    # substrate tie on the left, then the resistor with d2 below it and ld above it
    tie = kit_cell(library, "ptap1", w="0.6u", l=um((height + 2 * pad + gap) * 1e-6))
    tie_x, tie_y = _place(top, tie, 0.0, 0.0)
    x0, y0, x1, y1 = boxes(tie, "Metal1")[0]
    pins = {"vss": ("Metal1", (tie_x + x0, tie_y + y0, tie_x + x1, tie_y + y1))}
    origin = (tie_x + 1.6, tie_y + pad + gap)
    top.add(gdstk.Reference(resistor, origin))

    lower, upper = _ends(resistor, origin)
    for name, end, landing in (("d2", lower, (origin[1] - gap - pad, origin[1] - gap)),
                               ("ld", upper, (origin[1] + length + gap, origin[1] + length + gap + pad))):
        rect(top, "Metal1", end[0], min(end[1], landing[0]), end[2], max(end[3], landing[1]))
        box = (end[0], landing[0], end[2], landing[1])
        via(top, "Metal1", "TopMetal1", *box)
        pins[name] = ("TopMetal1", box)

    for name, (layer, box) in pins.items():
        label(top, layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    library.add(top)
    return Block(top, pins)
