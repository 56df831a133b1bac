import math
from types import SimpleNamespace

import gdstk

from devices import CUT, LAYER, METALS, boxes, kit_cell, rect, snap, um, via

PLATE = 0.6    # Metal5 around a MIM (MIM.c), also kept between plates


# SHAPES
def _turn(box, rotation, x, y):
    """A box in a reference's frame, turned by a multiple of 90 degrees and moved."""
    x0, y0, x1, y1 = box
    corners = {0: (x0, y0, x1, y1), 90: (-y1, x0, -y0, x1),
               180: (-x1, -y1, -x0, -y0), 270: (y0, -x1, y1, -x0)}[rotation % 360]
    return (snap(corners[0] + x), snap(corners[1] + y), snap(corners[2] + x), snap(corners[3] + y))


def centre_x(box):
    return (box[0] + box[2]) / 2


def centre_y(box):
    return (box[1] + box[3]) / 2


def place(cell, device, x, y, rotation=0):
    cell.add(gdstk.Reference(device, (x, y), rotation=math.radians(rotation)))


# RF TRANSISTORS
def rf_transistor(library, cell, size, fingers, x, y, metal2=True):
    """An rfnmos cell at (x, y) and its wiring points, read from the PCell's own shapes.

    Rings are (x0, y0, x1, y1, width): the gate ring on Metal1 and the guard ring, whose
    Metal1 lies on its Activ. Strips run on Metal2 from the bottom up, even ones are
    sources. With metal2 False the kit's Metal2 is left off and the strips are the Metal1
    stripes inside the gate ring. With cell None nothing is placed.
    """
    params = dict(w=um(size["w"]), l=um(size["l"]), ng=fingers)
    if not metal2:
        params["Met2Cont"] = "No"
    device = kit_cell(library, "rfnmos", **params)
    if cell is not None:
        place(cell, device, x, y)
    rings = {}
    for polygon in device.polygons:
        if len(polygon.points) == 10:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            inner = sorted(set(snap(point[0]) for point in polygon.points))[1]
            rings[(polygon.layer, polygon.datatype)] = (*_turn((x0, y0, x1, y1), 0, x, y), snap(inner - x0))
    (left, bottom), (right, top) = device.bounding_box()
    gate = rings[LAYER["Metal1"]]
    if metal2:
        strips = boxes(device, "Metal2")
    else:
        low, high = gate[0] - x + gate[4], gate[2] - x - gate[4]
        strips = [box for box in boxes(device, "Metal1") if box[0] >= low and box[2] <= high
                  and box[1] >= gate[1] - y + gate[4] and box[3] <= gate[3] - y - gate[4]]
    return SimpleNamespace(
        box=_turn((left, bottom, right, top), 0, x, y),
        strips=[_turn(box, 0, x, y) for box in strips],
        gate=gate,
        guard=rings[LAYER["Activ"]])


def rf_gate(cell, rf, x_end):
    """The gate ring's bottom side up to Metal2, with a Metal2 bar running out to x_end."""
    x0, y0, x1, _, width = rf.gate
    via(cell, "Metal1", "Metal2", x0 + width, y0, x1 - width, y0 + width, margin=(0.05, 0.055), metals=False)
    return rect(cell, "Metal2", min(x_end, x0 + width), y0 + 0.05, max(x_end, x1 - width), y0 + width - 0.05)


def rf_strap(cell, rf, parity, x0, x1, bottom=None, top=None):
    """A Metal3 strap over the strips of one kind (0 sources, 1 drains) between x0 and x1.

    bottom and top stretch the strap beyond its strips, to leave the cell.
    """
    chosen = [strip for k, strip in enumerate(rf.strips) if k % 2 == parity]
    for strip in chosen:
        via(cell, "Metal2", "Metal3", x0, strip[1], x1, strip[3], margin=(0.05, 0.005), metals=False)
    low, high = chosen[0][1] - 0.05, chosen[-1][3] + 0.05
    return rect(cell, "Metal3", x0, low if bottom is None else min(low, bottom),
                x1, high if top is None else max(high, top))


def rf_guard(cell, rf, top="Metal3", side="bottom"):
    """The guard ring's bottom (or top) side lifted to a metal; returns that box."""
    x0, y0, x1, y1, width = rf.guard
    y = y0 if side == "bottom" else y1 - width
    via(cell, "Metal1", top, x0, y, x1, y + width, margin=(0.05, (width - CUT["Via1"][0]) / 2 - 0.005))
    return (x0, y, x1, y + width)


# PLAIN DEVICES
def device_shapes(library, cell, pcell, x, y, rotation=0, **params):
    """A kit cell placed at (x, y), with its Metal1 and GatPoly boxes in block coordinates.

    With cell None nothing is placed, to measure the device first.
    """
    device = kit_cell(library, pcell, **params)
    if cell is not None:
        place(cell, device, x, y, rotation)
    (left, bottom), (right, top) = device.bounding_box()
    return SimpleNamespace(
        box=_turn((left, bottom, right, top), rotation, x, y),
        metal1=[_turn(box, rotation, x, y) for box in boxes(device, "Metal1")],
        poly=[_turn(box, rotation, x, y) for box in boxes(device, "GatPoly")])


def resistor(library, cell, pcell, size, x, y, rotation=0):
    """A poly resistor drawn straight (b=0), with its two heads.

    heads[0] is the head at the body's start before rotation (its bottom), heads[1] the far one.
    """
    params = dict(w=um(size["w"]), l=um(size["l"]))
    if pcell == "rppd":
        params["b"] = "0"
    shapes = device_shapes(library, cell, pcell, x, y, rotation, **params)
    heads = sorted(shapes.metal1, key=lambda box: {0: box[1], 90: -box[0], 180: -box[1], 270: box[0]}[rotation])
    shapes.heads = [heads[0], heads[-1]]
    return shapes


def contact_up(cell, box, top="Metal2"):
    """Via stack from a narrow Metal1 strip (a resistor head) up to top, over the strip.

    Upper metals grow to 0.4 um where the strip is shorter, for the 0.144 um2 area rule.
    """
    x0, y0, x1, y1 = box
    margin = tuple(min(0.05, snap((extent - CUT["Via1"][0]) / 2 - 0.005)) for extent in (x1 - x0, y1 - y0))
    via(cell, "Metal1", top, x0, y0, x1, y1, margin=margin)
    grow = [max(0.0, (0.4 - extent) / 2) for extent in (x1 - x0, y1 - y0)]
    for metal in METALS[1:METALS.index(top) + 1]:
        rect(cell, metal, x0 - grow[0], y0 - grow[1], x1 + grow[0], y1 + grow[1])
    return box


def capacitor(library, cell, size, x, y):
    """A cap_cmim with its MIM's lower left at (x, y); returns the MIM, Metal5 and TopMetal1 boxes."""
    device = kit_cell(library, "cmim", w=um(size["w"]), l=um(size["l"]))
    place(cell, device, x, y)
    return SimpleNamespace(**{name.lower(): _turn(boxes(device, name)[0], 0, x, y)
                              for name in ("MIM", "Metal5", "TopMetal1")})


# VIA STACKS
def band(box, rows=3):
    """The middle of a box, a few cut rows tall: a via array over 3 by 3 needs wider spacing (Vn.b1)."""
    x0, y0, x1, y1 = box
    half = (rows * 0.19 + (rows - 1) * 0.22) / 2 + 0.05
    return (x0, max(y0, centre_y(box) - half), x1, min(y1, centre_y(box) + half))


def stack(cell, bottom, top, box):
    """Every metal from bottom to top over the box, with thin-metal cuts kept to a band of three rows."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        rect(cell, level, *box)
    thin = [level for level in levels if not level.startswith("Top")]
    if len(thin) > 1:
        via(cell, thin[0], thin[-1], *band(box), metals=False)
    if "TopMetal1" in levels:
        via(cell, "Metal5", "TopMetal1", *box, metals=False)
    return tuple(snap(value) for value in box)
