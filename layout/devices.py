"""Kit devices, layers and the few wiring shapes that the Dewal core layout draws."""

import fcntl
import json
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "gds" / "pcells"

# LAYERS
# (layer, datatype) of drawn shapes; labels go on the metal's layer with TEXT_TYPE.
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT_TYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut size, cut space, and the metal enclosure below and above each cut (um), from the
# kit's layout rules. Enclosures are taken on every side, which covers the end rules too.
CUT = {
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
# Past 3 x 3 cuts, Via1 to Via4 must be 0.29 um apart in one direction (V1.b1 to V4.b1).
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT PCELLS
def _key(pcell, params):
    text = pcell + "_" + "_".join(f"{name}{params[name]}" for name in sorted(params))
    return re.sub(r"[^A-Za-z0-9]+", "_", text)


def kit_cell(library, pcell, **params):
    """The kit's PCell with these parameters (strings, as '2u'), added to library once.

    KLayout makes each one on first use and the GDS is kept under build/gds/pcells. A lock
    file keeps PCell generation to one process at a time across the machine.
    """
    params = {name: str(value) for name, value in params.items()}
    name = _key(pcell, params)
    for cell in library.cells:
        if cell.name == name:
            return cell
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{name}.gds"
    if not path.exists():
        _generate(pcell, params, name, path)
    found = gdstk.read_gds(str(path)).cells
    cell = next((one for one in found if one.name == name), None)
    if cell is None or not cell.polygons:
        raise RuntimeError(f"layout: the PCell {pcell} {params} came back empty ({path})")
    cell.remove(*[label for label in cell.labels])
    library.add(cell)
    return cell


def _generate(pcell, params, name, path):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("layout: PDK_ROOT is not set")
    env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    partial = path.with_suffix(".part.gds")
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as request:
        json.dump([{"name": name, "pcell": pcell, "params": params, "out": str(partial)}], request)
    with open(Path(tempfile.gettempdir()) / "dewal-pcells.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd",
                               f"request={request.name}"], env=env, capture_output=True, text=True)
    os.unlink(request.name)
    if done.returncode or not partial.exists():
        raise RuntimeError(f"layout: KLayout failed on {pcell} {params}:\n{done.stdout}{done.stderr}")
    partial.rename(path)


# SHAPES
def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in any order, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    """A port label on a metal, which LVS reads as the net's name."""
    number, _ = LAYER[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT_TYPE))


def cuts(cell, cut, x0, y0, x1, y1):
    """An array of cuts of one kind, as many as fit inside the box; returns how many."""
    size, space, _, _ = CUT[cut]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    row_space = space
    if columns > 3 and rows > 3 and cut in ARRAY_SPACE:
        row_space = ARRAY_SPACE[cut]
        rows = max(1, int((y1 - y0 + row_space) // (size + row_space)))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * row_space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + row_space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via(cell, bottom, top, x0, y0, x1, y1, margin=None, metals=True):
    """A via stack from metal bottom to metal top over the box, with each metal drawn.

    Cuts keep each level's largest enclosure from the box's edges, or margin = (mx, my)
    where the box lies across a narrow strip (0.005 um on its sides, 0.05 um at its ends).
    With metals=False only the cuts are drawn, for a box inside wires drawn elsewhere.
    """
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower >= upper:
        raise ValueError(f"via from {bottom} to {top}")
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    for level in range(lower, upper):
        cut = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")[level]
        size, _, below, above = CUT[cut]
        mx, my = margin or (max(below, above),) * 2
        if x1 - x0 < size + 2 * mx - 1e-6 or y1 - y0 < size + 2 * my - 1e-6:
            raise ValueError(f"{cut} does not fit in {x1 - x0:.3f} x {y1 - y0:.3f} um")
        cuts(cell, cut, x0 + mx, y0 + my, x1 - mx, y1 - my)
    for level in range(lower, upper + 1) if metals else ():
        rect(cell, METALS[level], x0, y0, x1, y1)


def boxes(cell, layer):
    """Bounding boxes (x0, y0, x1, y1) of a cell's own shapes on a named layer, snapped, bottom to top."""
    number, datatype = LAYER[layer]
    found = {tuple(snap(value) for corner in polygon.bounding_box() for value in corner)
             for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)}
    return sorted(found, key=lambda box: (box[1], box[0]))


# BLOCKS
@dataclass
class Block:
    """A drawn block: its cell and, for each port, the metal and box where the level above connects."""
    cell: gdstk.Cell
    pins: dict = field(default_factory=dict)


# SCHEMATIC SIZES
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _number(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * _SCALE.get(found[2], 1.0)


def schematic(path):
    """{instance: {'nodes': [...], 'model': name, key: value}} of one subcircuit file.

    Values are floats in SI units. Only the X lines of the kit's devices are read.
    """
    devices = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = {key.lower(): _number(value) for key, value in
                  (word.split("=", 1) for word in words[1:] if "=" in word)}
        devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], **values}
    return devices


# RF CELL PLAN
def _instances(sizes, name):
    return [size for instance, size in sizes.items() if instance == f"X{name}" or instance.startswith(f"X{name}_")]


def rf_size(sizes, plan, name):
    """Schematic size of one RF device, checked against the integrator's cell plan."""
    cells, fingers = plan[name]
    found = _instances(sizes, name)
    if len(found) != cells or any(size.get("ng", 1) != fingers or size["w"] != found[0]["w"] for size in found):
        raise ValueError(f"{name}: the plan {plan[name]} does not match the schematic")
    return found[0]


def rf_plan(sizes, *names):
    """The RF cell plan that the schematic implies, to draw a block on its own."""
    return {name: (len(_instances(sizes, name)), int(_instances(sizes, name)[0].get("ng", 1))) for name in names}


def um(value):
    """A size in metres as the kit's PCell string in um."""
    return f"{value * 1e6:.4g}u"
