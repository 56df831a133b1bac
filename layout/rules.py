"""Measures two of the kit's layout rules on a built GDS: the N+ to substrate-tie distance (LU.b) and
the space beside wide lines on Metal1, Metal2 to Metal5 and TopMetal2.

    python3 layout/rules.py build/gds/dewal_core.gds [CELL]

Prints one line a figure and exits 1 where a figure breaks its rule, 2 where the GDS can't be read.
"""

import sys
from dataclasses import dataclass

import gdstk
import numpy

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}
TIE_DISTANCE = 20.0
STEP = 0.005


@dataclass
class Wide:
    """Space rule beside lines wider than width over a run longer than run (um)."""
    layer: str
    width: float
    run: float
    space: float


WIDE = [Wide("Metal1", 0.3, 0.0, 0.22)]
WIDE += [Wide(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE += [Wide(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
WIDE += [Wide("TopMetal2", 5.0, 50.0, 5.0)]


class Unreadable(Exception):
    pass


# GDS
def top_cell(path, name=None):
    """The flattened cell name, or the library's only top cell."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise Unreadable(f"{path}: {error}") from error
    tops = library.top_level()
    if name:
        tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        raise Unreadable(f"{path}: {'no cell ' + name if name else f'{len(tops)} top cells'}")
    cell = tops[0].copy(tops[0].name + "_flat")
    cell.flatten()
    return cell


def shapes(cell, layer):
    number, datatype = layer
    return gdstk.boolean(cell.get_polygons(layer=number, datatype=datatype), [], "or")


# LU.b
def tie_distance(cell):
    """Largest distance (um) from any part of N+ active outside a well to its nearest substrate tie.

    None where there is no N+, infinity where there is N+ and no tie. The answer is the smallest
    round-cornered growth of the ties that covers every N+ shape, found by bisection to STEP.
    """
    activ, psd, nwell = shapes(cell, ACTIV), shapes(cell, PSD), shapes(cell, NWELL)
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not nplus:
        return None
    if not ties:
        return float("inf")

    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=STEP / 4)
        return not gdstk.boolean(nplus, grown, "not", precision=1e-4)

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > 1e4:
            return float("inf")
    while high - low > STEP:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# WIDE-LINE SPACE
def _segments(polygon):
    points = polygon.points
    return points, numpy.roll(points, -1, axis=0)


def _point_segment(points, starts, ends):
    """Distances from every point to every segment, as a (points, segments) array."""
    direction = ends - starts
    length = numpy.maximum((direction ** 2).sum(axis=1), 1e-18)
    offset = points[:, None, :] - starts[None, :, :]
    along = numpy.clip((offset * direction[None]).sum(axis=2) / length[None], 0.0, 1.0)
    nearest = starts[None] + along[..., None] * direction[None]
    return numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2))


def distance(first, second):
    """Smallest distance between the outlines of two polygons that neither touch nor overlap."""
    a_start, a_end = _segments(first)
    b_start, b_end = _segments(second)
    return min(_point_segment(first.points, b_start, b_end).min(), _point_segment(second.points, a_start, a_end).min())


def _edges(polygon):
    """Horizontal and vertical edges of a Manhattan outline, each as (position, low, high)."""
    starts, ends = _segments(polygon)
    flat = [(a[1], *sorted((a[0], b[0]))) for a, b in zip(starts, ends) if abs(a[1] - b[1]) < 1e-9]
    upright = [(a[0], *sorted((a[1], b[1]))) for a, b in zip(starts, ends) if abs(a[0] - b[0]) < 1e-9]
    return flat, upright


def facing(first, second, run):
    """Smallest gap between edges of the two outlines that face each other over more than run um."""
    best = None
    for mine, theirs in zip(_edges(first), _edges(second)):
        for place, low, high in mine:
            for other, other_low, other_high in theirs:
                if min(high, other_high) - max(low, other_low) > run + 1e-9:
                    gap = abs(place - other)
                    best = gap if best is None else min(best, gap)
    return best


def wide_space(cell, rule):
    """(number of wide pieces, smallest space from one to another shape of its layer, or None).

    Where the rule has a run, only edges that face the wide piece over more than that run count.
    """
    merged = shapes(cell, METAL[rule.layer])
    half = rule.width / 2 + 0.001
    pieces = gdstk.offset(gdstk.offset(merged, -half, join="miter"), half, join="miter")
    pieces = [piece for piece in pieces if _run(piece) > rule.run]
    smallest = None
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        reach = 4 * rule.space
        for other in merged:
            (u0, v0), (u1, v1) = other.bounding_box()
            if u0 > x1 + reach or u1 < x0 - reach or v0 > y1 + reach or v1 < y0 - reach:
                continue
            if gdstk.boolean(piece, other, "and", precision=1e-4):
                continue
            space = facing(piece, other, rule.run) if rule.run else distance(piece, other)
            # Shapes that abut are one piece of metal, whatever the merge left of their edge.
            if space is not None and space > 1e-3:
                smallest = space if smallest is None else min(smallest, space)
    return len(pieces), smallest


def _run(piece):
    (x0, y0), (x1, y1) = piece.bounding_box()
    return max(x1 - x0, y1 - y0)


# REPORT
def report(path, name=None):
    """Lines of figures and whether every one keeps its rule."""
    cell = top_cell(path, name)
    lines, kept = [], True
    found = tie_distance(cell)
    if found is None:
        lines.append("LU.b: no N+ active outside a well")
    else:
        kept &= found <= TIE_DISTANCE + STEP
        lines.append(f"LU.b: largest distance from N+ active outside a well to a substrate tie = {found:.3f} um "
                     f"(rule {TIE_DISTANCE:g} um, {'met' if found <= TIE_DISTANCE + STEP else 'missed'})")
    for rule in WIDE:
        count, space = wide_space(cell, rule)
        condition = f"{rule.layer} wider than {rule.width:g} um" + (f" over a run above {rule.run:g} um" if rule.run else "")
        if space is None:
            lines.append(f"{condition}: {count} lines, none with a neighbour within {4 * rule.space:g} um")
            continue
        kept &= space >= rule.space - 1e-6
        lines.append(f"{condition}: {count} lines, smallest space beside one = {space:.3f} um "
                     f"(rule {rule.space:g} um, {'met' if space >= rule.space - 1e-6 else 'missed'})")
    return lines, kept


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines, kept = report(*arguments)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if kept else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
