#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal.band import magnitude_db, require_step  # noqa: E402
from dewal.errors import InputError  # noqa: E402
from dewal.noise import noise_figure_db, read_noise_spectrum  # noqa: E402
from dewal.touchstone import read_two_port  # noqa: E402

LIMITS = ROOT / "signoff" / "dewal.limits.toml"
CONFIG = ROOT / "signoff" / "dewal.toml"
BAND = (3.1e9, 5.0e9)
SPAN = (0.1e9, 10e9)  # S-parameter plot
STARTUP_SPAN_US = 1.5
RAMP_US = 0.1  # supply ramp of benches/startup.sp
IIP3_FIT_BELOW_DBM = -20.0
MAX_BYTES = 200_000

# 2.4 GHz band with BAND high
BAND_2G4 = (2.4e9, 2.4835e9)
BAND_SPAN = (2.0e9, 3.0e9)  # band S-parameter plot
WIDE_STEP = 50e6
FINE_STEP = 5e6
SWEEP_AGREEMENT = 1e-3  # largest difference of any S-parameter where the wide and fine sweeps meet

# BAND and LOWG edges of benches/startup.sp, each with the window that band_idd_ma averages after it
BAND_TIMING_SPAN_US = (6.5, 9.0)
LOW_RANGE_WINDOW_US = (6.5, 7.0)
EDGES = (("BAND rises", 7.0, (7.5, 8.0)), ("LOWG falls", 8.0, (8.5, 9.0)))
SETTLE_PERCENT = 0.1
WINDOW_POINTS = 10

PLOTS = {
    "sparameters": "datasheet-sparameters.png",
    "noise": "datasheet-noise-figure.png",
    "startup": "datasheet-startup.png",
    "band_sparameters": "datasheet-band-sparameters.png",
    "band_timing": "datasheet-band-timing.png",
    "compression": "datasheet-compression.png",
    "iip3": "datasheet-iip3.png",
}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TONE_COLUMNS = ("power_dbm", "gain_db", "phase_deg")
TWO_TONE_COLUMNS = ("power_dbm", "fundamental_dbm", "im3_dbm")
SWEEP_COLUMNS = ("power_dbm", "gain_db", "phase_deg", "window_gain_db", "drift_db", "id1_ma")
TRANSISTOR_TWO_TONE_COLUMNS = ("power_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm", "floor_dbm", "id1_ma")
STARTUP_COLUMNS = ("time", "i(vid1)", "i(vdd)")

# The sweeps of design/tone_sweep.py and design/two_tone.py name their netlist, schematic or
# extracted, in a last column, and the plots say which.
NETLIST_COLUMN = "netlist"
NETLISTS = ("schematic", "extracted")
TITLES = {"schematic": "schematic", "extracted": "extracted layout"}


# LIMITS AND VALUES
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, f"not valid TOML ({error})") from error


def read_limits(path=LIMITS, config=CONFIG):
    """Corners of the limits file, and the rows of both the limits file and our own configuration."""
    limits = read_toml(path)
    own = read_toml(config).get("spec", []) if config is not None else []

    corners = {}
    for entry in limits.get("corner", []):
        try:
            corners[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(path, f"incomplete corner {entry}") from error
    if not corners:
        raise InputError(path, "no [[corner]] entries")

    # Mismatch samples run at the typical corner unless the row names its corners.
    typical = [name for name, corner in corners.items() if corner["process"] == "tt"]
    rows = {}
    for entry in [*limits.get("spec", []), *own]:
        if entry.get("name") in rows:
            raise InputError(path, f"row {entry['name']} is given twice")
        if "name" not in entry or ("min" not in entry and "max" not in entry):
            raise InputError(path, f"spec row without a name or a limit: {entry}")
        rows[entry["name"]] = {
            "min": entry.get("min"),
            "max": entry.get("max"),
            "unit": entry.get("unit", ""),
            "corners": entry.get("corners", typical if "samples" in entry else list(corners)),
            "samples": int(entry.get("samples", 0)),
            "stretch": bool(entry.get("stretch", False)),
        }
    if not rows:
        raise InputError(path, "no [[spec]] rows")
    return corners, rows


# CSV FILES
def csv_lines(path, columns):
    """(line number, fields) of each non-empty data line of a CSV file with exactly these columns."""
    if not path.is_file():
        raise InputError(path, "no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise InputError(path, "the file is empty")
    header = lines[0]
    if tuple(field.strip() for field in header) != tuple(columns):
        raise InputError(path, f"columns {','.join(header)}, expected {','.join(columns)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise InputError(path, f"line {number}: {len(fields)} fields, expected {len(columns)}")
        yield number, fields


def read_values(path, corners, rows):
    """values.csv as {row: {where: value}}, with each place checked against the limits file."""
    path = Path(path)
    values = {}
    for number, fields in csv_lines(path, VALUE_COLUMNS):
        name, where, text, unit = (field.strip() for field in fields[:4])
        if name not in rows:
            raise InputError(path, f"line {number}: row {name} is not in the limits file")
        corner, sample = split_place(where)
        if corner not in corners:
            raise InputError(path, f"line {number}: unknown corner in '{where}'")
        if (sample is not None) != (rows[name]["samples"] > 0):
            raise InputError(path, f"line {number}: '{where}' does not fit row {name}")
        if unit != rows[name]["unit"]:
            raise InputError(path, f"line {number}: unit '{unit}', the limits file has '{rows[name]['unit']}'")
        try:
            value = float(text)
        except ValueError:
            raise InputError(path, f"line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(path, f"line {number}: value is not finite")
        if where in values.setdefault(name, {}):
            raise InputError(path, f"line {number}: a second value for {name} at {where}")
        values[name][where] = value
    if not values:
        raise InputError(path, "no data rows")
    return values


def run_netlist(path):
    """schematic or extracted, from the netlist column of values.csv, which signoff fills per row."""
    path = Path(path)
    names = {fields[4].strip() for _, fields in csv_lines(path, VALUE_COLUMNS)}
    if len(names) > 1 and "schematic" in names:
        raise InputError(path, f"rows on {' and '.join(sorted(names))} netlists in one run")
    return "schematic" if names == {"schematic"} else "extracted"


def split_place(where):
    corner, marker, number = where.partition(" sample ")
    if not marker:
        return where, None
    if not number.isdigit():
        return where, None
    return corner, int(number)


def worst_corner(values, corners, row="s21_high"):
    """The corner with the lowest value of the row, which every corner must have."""
    found = values.get(row, {})
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"values.csv has no {row} at {', '.join(missing)}")
    return min(corners, key=lambda corner: found[corner])


def margin(value, limit):
    low = math.inf if limit["min"] is None else value - limit["min"]
    high = math.inf if limit["max"] is None else limit["max"] - value
    return min(low, high)


def number(value):
    return f"{value:#.4g}".rstrip(".")


def figure_cell(value, limit, sample=None, count=None, held=True):
    """Value and its signed margin to the limit, negative where the row is missed.

    The margin takes the value's decimals, but no more than four significant digits of its own.
    """
    text = number(value)
    distance = margin(value, limit)
    decimals = len(text.partition(".")[2])
    if distance:
        decimals = min(decimals, max(0, 3 - math.floor(math.log10(abs(distance)))))
    notes = [f"{distance:+.3g}" if "e" in text else f"{distance:+.{decimals}f}"]
    if sample is not None:
        notes.append(f"sample {sample} of {count}")
    if not held:
        notes.append("outside the row's corners")
    return f"{text} ({', '.join(notes)})"


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    if limit["min"] is not None and limit["max"] is not None:
        text = f"{limit['min']:g} to {limit['max']:g}{unit}"
    elif limit["min"] is not None:
        text = f"at least {limit['min']:g}{unit}"
    else:
        text = f"at most {limit['max']:g}{unit}"
    return text + (" (stretch)" if limit["stretch"] else "")


def figure_table(values, corners, rows):
    """Markdown table of every row at each of its corners with its margin, mismatch rows as their worst sample."""
    lines = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, limit in rows.items():
        found = values.get(name, {})
        cells = {}
        if not found:
            cells = {corner: "not run" for corner in limit["corners"]}
        elif limit["samples"]:
            groups = {}
            for where, value in found.items():
                corner, sample = split_place(where)
                groups.setdefault(corner, []).append((value, sample))
            for corner, samples in groups.items():
                value, sample = min(samples, key=lambda item: margin(item[0], limit))
                cells[corner] = figure_cell(value, limit, sample, len(samples))
        else:
            missing = [corner for corner in limit["corners"] if corner in corners and corner not in found]
            if missing:
                raise ValueError(f"values.csv has {name} at {', '.join(found)} but not at {', '.join(missing)}")
            cells = {corner: figure_cell(value, limit, held=corner in limit["corners"])
                     for corner, value in found.items()}
        lines.append(f"| {name} | {limit_text(limit)} | " + " | ".join(cells.get(corner, "") for corner in corners)
                     + " |")
    return "\n".join(lines)


# MEASURED DATA
def read_columns(path, columns, minimum_rows=2, netlist=False):
    """A CSV file with exactly these columns, every field a finite number, the first column rising.

    With netlist, a last column names the netlist, the same on every row, and comes back as text.
    """
    path = Path(path)
    table, names = [], set()
    for number, fields in csv_lines(path, columns + ((NETLIST_COLUMN,) if netlist else ())):
        if netlist:
            names.add(fields.pop().strip())
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(path, f"line {number}: '{','.join(fields)}' is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(path, f"line {number}: value is not finite")
        if table and row[0] <= table[-1][0]:
            raise InputError(path, f"line {number}: {columns[0]} {row[0]:g} does not increase")
        table.append(row)
    if len(table) < minimum_rows:
        raise InputError(path, f"{len(table)} data rows, at least {minimum_rows} needed")
    if netlist and (len(names) != 1 or not names <= set(NETLISTS)):
        raise InputError(path, f"netlist column holds {sorted(names)}, expected one of {', '.join(NETLISTS)}")
    table = np.array(table)
    result = {name: table[:, index] for index, name in enumerate(columns)}
    if netlist:
        result[NETLIST_COLUMN] = names.pop()
    return result


def read_startup(path, until_us=STARTUP_SPAN_US):
    """Time (us), input-stage current and supply current (mA) from the start-up bench's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(path, "the file is empty")
    if tuple(name.lower() for name in lines[0]) != STARTUP_COLUMNS:
        raise InputError(path, f"columns {' '.join(lines[0])}, expected {' '.join(STARTUP_COLUMNS)}")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise InputError(path, "a line is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(STARTUP_COLUMNS) or len(table) < 10:
        raise InputError(path, "short or ragged data")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(path, "time does not increase or a value is not finite")
    time_us = table[:, 0] * 1e6
    if time_us[-1] < until_us * (1 - 1e-6):
        raise InputError(path, f"the run ends at {time_us[-1]:.3g} us, before {until_us:g} us")
    return {"time_us": time_us, "id1_ma": table[:, 1] * 1e3, "idd_ma": -table[:, 2] * 1e3}


def window_mean(path, time_us, values, window):
    """Time average over a window, as the bench's meas avg takes it."""
    start, stop = window
    inside = (time_us > start) & (time_us < stop)
    if np.count_nonzero(inside) < WINDOW_POINTS:
        raise InputError(path, f"{np.count_nonzero(inside)} points from {start:g} to {stop:g} us, "
                         f"at least {WINDOW_POINTS} needed")
    time = np.concatenate(([start], time_us[inside], [stop]))
    ends = np.interp([start, stop], time_us, values)
    level = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.sum(np.diff(time) * (level[1:] + level[:-1]) / 2) / (stop - start))


def read_band_timing(path, percent=SETTLE_PERCENT):
    """Supply current through the BAND and LOWG edges, with its settled level and settling time after each."""
    path = Path(path)
    try:
        trace = read_startup(path, BAND_TIMING_SPAN_US[1])
    except InputError as error:
        if "the run ends" not in error.problem:
            raise
        raise InputError(path, f"{error.problem}, so it lacks BAND's rise at 7 us or LOWG's fall at 8 us "
                         "(a start-up run from before the band)") from error
    time_us, idd_ma = trace["time_us"], trace["idd_ma"]
    edges = []
    for name, at, window in EDGES:
        settled = window_mean(path, time_us, idd_ma, window)
        after = (time_us > at) & (time_us <= window[1])
        outside = np.nonzero(after & (np.abs(idd_ma - settled) > percent / 100 * abs(settled)))[0]
        if not outside.size:
            settle_ns = 0.0
        elif outside[-1] + 1 < len(time_us) and time_us[outside[-1] + 1] <= window[1]:
            settle_ns = float(time_us[outside[-1] + 1] - at) * 1e3
        else:
            settle_ns = None
        edges.append({"name": name, "at": at, "window": window, "settled": settled, "settle_ns": settle_ns})
    shown = (time_us >= BAND_TIMING_SPAN_US[0]) & (time_us <= BAND_TIMING_SPAN_US[1] * (1 + 1e-6))
    return {"time_us": time_us[shown], "idd_ma": idd_ma[shown], "percent": percent, "edges": edges,
            "low_range": window_mean(path, time_us, idd_ma, LOW_RANGE_WINDOW_US)}


def read_sparameters(run, corner):
    folder = Path(run) / "spec" / "sp" / corner
    return {label: read_two_port(folder / f"sp_{label}.s2p", *SPAN) for label in ("hi", "lo")}


def read_band_sweeps(run, corner):
    """Both ranges with BAND high, each as its wide and fine sweeps joined."""
    folder = Path(run) / "spec" / "sp" / corner
    return {label: join_sweeps(folder / f"band_wide_{label}.s2p", folder / f"band_fine_{label}.s2p")
            for label in ("hi", "lo")}


def join_sweeps(wide_path, fine_path):
    """The wide sweep over the plot's span with the fine sweep in place of its points over the band.

    Where both sweeps have a point they must agree, so that two files of different runs are not joined.
    """
    wide = read_two_port(wide_path, *BAND_SPAN)
    fine = read_two_port(fine_path, *BAND_2G4)
    shown = (wide.f >= BAND_SPAN[0] * (1 - 1e-6)) & (wide.f <= BAND_SPAN[1] * (1 + 1e-6))
    for path, frequency, step in ((wide_path, wide.f[shown], WIDE_STEP), (fine_path, fine.f, FINE_STEP)):
        try:
            require_step(frequency, step)
        except ValueError as error:
            raise InputError(path, str(error)) from error

    for index, point in enumerate(fine.f):
        match = np.nonzero(np.abs(wide.f - point) <= 1e-6 * point)[0]
        if match.size:
            difference = np.max(np.abs(wide.s[match[0]] - fine.s[index]))
            if difference > SWEEP_AGREEMENT:
                raise InputError(fine_path, f"differs from {wide_path.name} by {difference:.3g} at "
                                 f"{point / 1e9:g} GHz, so the two sweeps are not of one run")

    outside = shown & ((wide.f < fine.f[0]) | (wide.f > fine.f[-1]))
    order = np.argsort(np.concatenate((wide.f[outside], fine.f)))
    return {"f": np.concatenate((wide.f[outside], fine.f))[order],
            "s": np.concatenate((wide.s[outside], fine.s))[order]}


def read_noise(run, corner):
    path = Path(run) / "spec" / "noise" / corner / "noise_hi.txt"
    frequency, density = read_noise_spectrum(path, *BAND)
    try:
        return frequency, noise_figure_db(density)
    except ValueError as error:
        raise InputError(path, str(error)) from error


def extrapolate_iip3(power, fundamental, im3, fit_below=IIP3_FIT_BELOW_DBM):
    """Lines of slope 1 and 3 through the levels at or below fit_below, and where they cross."""
    small = power <= fit_below
    if np.count_nonzero(small) < 2:
        raise ValueError(f"fewer than two levels at or below {fit_below:g} dBm")
    for name, output, expected in (("fundamental", fundamental, 1.0), ("IM3", im3, 3.0)):
        slope = np.polyfit(power[small], output[small], 1)[0]
        if abs(slope - expected) > 0.1 * expected:
            raise ValueError(f"{name} rises {slope:.2f} dB/dB at or below {fit_below:g} dBm, not {expected:g}")
    fundamental_offset = float(np.mean(fundamental[small] - power[small]))
    im3_offset = float(np.mean(im3[small] - 3 * power[small]))
    iip3 = (fundamental_offset - im3_offset) / 2
    return {"iip3_dbm": iip3, "oip3_dbm": iip3 + fundamental_offset,
            "fundamental_offset": fundamental_offset, "im3_offset": im3_offset}


def input_p1db(power, gain):
    """Input power where the gain first falls 1 dB below that of the lowest level, or None."""
    drop = gain[0] - gain
    above = np.nonzero(drop >= 1.0)[0]
    if not above.size:
        return None
    index = above[0]
    if index == 0:
        return float(power[0])
    return float(np.interp(1.0, drop[index - 1:index + 1], power[index - 1:index + 1]))


def load(plot, run, corners, values, options):
    """Every input of one plot, read and checked before anything is drawn."""
    if plot == "sparameters":
        worst = worst_corner(values, corners)
        shown = [name for name in dict.fromkeys(("tt", worst)) if name in corners]
        return {"worst": worst, "networks": {corner: read_sparameters(run, corner) for corner in shown}}
    if plot == "band_sparameters":
        worst = worst_corner(values, corners, "band_s21_high")
        shown = [name for name in dict.fromkeys(("tt", worst)) if name in corners]
        return {"worst": worst, "networks": {corner: read_band_sweeps(run, corner) for corner in shown}}
    if plot == "noise":
        return {corner: read_noise(run, corner) for corner in corners}
    if plot == "startup":
        return {corner: read_startup(options.startup / corner / "startup.txt") for corner in corners}
    if plot == "band_timing":
        return {corner: read_band_timing(options.startup / corner / "startup.txt", options.settle_within)
                for corner in corners}

    model = Path(run) / "spec" / "model"
    if plot == "compression":
        data = {}
        for corner in corners:
            sweep = options.tone / f"{corner}.csv"
            data[corner] = {
                "transistors": read_columns(model / corner / "tone_levels.csv", TONE_COLUMNS),
                "model": read_columns(model / corner / "model_tone.csv", TONE_COLUMNS),
                "settled": read_columns(sweep, SWEEP_COLUMNS, netlist=True) if sweep.is_file() else None,
            }
            if data[corner]["settled"] is None:
                print(f"compression at {corner}: no settled sweep ({sweep}), drawn without it")
        return data
    if plot == "iip3":
        data = {}
        for corner in corners:
            path = model / corner / "model_two_tone.csv"
            table = read_columns(path, TWO_TONE_COLUMNS)
            try:
                table["fit"] = extrapolate_iip3(table["power_dbm"], table["fundamental_dbm"], table["im3_dbm"],
                                                options.fit_below)
            except ValueError as error:
                raise InputError(path, str(error)) from error
            transistors = options.two_tone / f"{corner}.csv"
            table["transistors"] = (read_columns(transistors, TRANSISTOR_TWO_TONE_COLUMNS, minimum_rows=1,
                                                 netlist=True) if transistors.is_file() else None)
            if table["transistors"] is None:
                print(f"iip3 at {corner}: no two-tone run on transistors ({transistors}), drawn without it")
            data[corner] = table
        return data
    raise ValueError(f"unknown plot {plot}")


# PLOTS
def corner_label(name, corner):
    return f"{name} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C)"


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)


def draw_sparameters(plt, data, corners, rows, about):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.6), sharex=True)
    colours = {"tt": "tab:blue", data["worst"]: "tab:red"}
    for corner, networks in data["networks"].items():
        for label, style, name in (("hi", "-", "high"), ("lo", "--", "low")):
            network = networks[label]
            inside = network.f <= SPAN[1] * (1 + 1e-9)
            frequency = network.f[inside] / 1e9
            for panel, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
                panel.plot(frequency, magnitude_db(network.s[inside, row, column]), style,
                           color=colours[corner], linewidth=1.2, label=f"{corner}, {name} range")

    for panel, name in zip(axes, ("S21", "S11", "S22")):
        shade_band(panel)
        panel.set_ylabel(f"{name} (dB)")
        panel.grid(True, linewidth=0.4)
    axes[0].hlines(rows["s21_high"]["min"], *np.array(BAND) / 1e9, colors="black", linestyles=":",
                   label="limit, high range")
    axes[1].hlines(rows["s11_high"]["max"], *np.array(BAND) / 1e9, colors="black", linestyles=":")
    axes[1].text(BAND[1] / 1e9 + 0.1, rows["s11_high"]["max"], "limit, both ranges", fontsize=7, va="center")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].set_ylim(-35, 0)
    axes[2].set_ylim(-20, 0)
    axes[2].set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axes[2].set_xlabel("frequency (GHz)")
    worst = data["worst"]
    shown = " and ".join(data["networks"])
    axes[0].set_title(f"Dewal S-parameters, {about['netlist']}, {shown} (lowest S21 at {worst}), "
                      "band shaded", fontsize=9)
    return figure


def draw_band_sparameters(plt, data, corners, rows, about):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.6), sharex=True)
    colours = {"tt": "tab:blue", data["worst"]: "tab:red"}
    for corner, sweeps in data["networks"].items():
        for label, style, name in (("hi", "-", "high"), ("lo", "--", "low")):
            frequency = sweeps[label]["f"] / 1e9
            shown = ((1, 0), (0, 0), (1, 1)) if label == "hi" else ((1, 0), (0, 0))
            for panel, (row, column) in zip(axes, shown):
                panel.plot(frequency, magnitude_db(sweeps[label]["s"][:, row, column]), style,
                           color=colours[corner], linewidth=1.2, label=f"{corner}, {name} range")

    band = np.array(BAND_2G4) / 1e9
    for panel, name in zip(axes, ("S21", "S11", "S22, high range")):
        panel.axvspan(*band, color="0.9", zorder=0)
        panel.set_ylabel(f"{name} (dB)")
        panel.grid(True, linewidth=0.4)
    axes[0].hlines(rows["band_s21_high"]["min"], *band, colors="black", linestyles=":", label="limit, high range")
    if "band_s21_high_stretch" in rows:
        axes[0].hlines(rows["band_s21_high_stretch"]["min"], *band, colors="grey", linestyles=":",
                       label="stretch limit")
    axes[1].hlines(rows["band_s11_high"]["max"], *band, colors="black", linestyles=":")
    axes[1].text(band[1] + 0.02, rows["band_s11_high"]["max"], "limit, both ranges", fontsize=7, va="center")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].set_ylim(top=0)
    axes[2].set_ylim(min(-20, axes[2].get_ylim()[0]), 0)
    axes[2].set_xlim(BAND_SPAN[0] / 1e9, BAND_SPAN[1] / 1e9)
    axes[2].set_xlabel("frequency (GHz)")
    worst = data["worst"]
    shown = " and ".join(data["networks"])
    axes[0].set_title(f"Dewal with BAND high, {about['netlist']}, {shown} (lowest band S21 at {worst}),\n"
                      "2.4 to 2.4835 GHz shaded", fontsize=9)
    return figure


def draw_noise(plt, data, corners, rows, about):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for name, (frequency, figure_db) in data.items():
        axes.plot(frequency / 1e9, figure_db, linewidth=1.2, label=corner_label(name, corners[name]))
    axes.axhline(rows["nf_high"]["max"], color="black", linestyle=":", linewidth=1.0, label="limit")
    if "nf_high_stretch" in rows:
        axes.axhline(rows["nf_high_stretch"]["max"], color="grey", linestyle=":", linewidth=1.0,
                     label="stretch limit at tt")
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.set_ylim(0, rows["nf_high"]["max"] + 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"Dewal noise figure, high range, {about['netlist']}, {about['corners']}", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    return figure


def draw_startup(plt, data, corners, rows, about):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for name, trace in data.items():
        shown = trace["time_us"] <= STARTUP_SPAN_US
        label = corner_label(name, corners[name])
        axes[0].plot(trace["time_us"][shown], trace["id1_ma"][shown], linewidth=1.2, label=label)
        axes[1].plot(trace["time_us"][shown], trace["idd_ma"][shown], linewidth=1.2, label=label)
    for panel in axes:
        panel.axvspan(0, RAMP_US, color="0.9", zorder=0)
        panel.axvline(rows["startup"]["max"], color="black", linestyle=":", linewidth=1.0)
        panel.grid(True, linewidth=0.4)
    axes[0].set_ylabel("input-stage current (mA)")
    axes[1].set_ylabel("supply current (mA)")
    axes[1].set_xlabel("time from the start of the supply ramp (us)")
    axes[1].set_xlim(0, STARTUP_SPAN_US)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[0].set_title(f"Dewal start-up, high range, {about['netlist']}, {about['corners']} "
                      "(ramp shaded, limit dotted)", fontsize=9)
    return figure


def settle_text(edge, percent):
    if edge["settle_ns"] is None:
        return f"not within {percent:g}% by {edge['window'][1]:g} us"
    return f"within {percent:g}% in {edge['settle_ns']:.0f} ns"


def draw_band_timing(plt, data, corners, rows, about):
    figure, axes = plt.subplot_mosaic([["whole", "whole"], ["rise", "fall"]], figsize=(7.6, 6.4))
    whole = axes["whole"]
    for index, (name, trace) in enumerate(data.items()):
        colour = f"C{index}"
        whole.plot(trace["time_us"], trace["idd_ma"], linewidth=1.0, color=colour,
                   label=corner_label(name, corners[name]))
        for panel, edge in zip((axes["rise"], axes["fall"]), trace["edges"]):
            near = (trace["time_us"] >= edge["at"] - 0.05) & (trace["time_us"] <= edge["window"][0])
            panel.plot((trace["time_us"][near] - edge["at"]) * 1e3, trace["idd_ma"][near] - edge["settled"],
                       linewidth=1.0, color=colour, label=f"{name}, {settle_text(edge, trace['percent'])}")

    for name, at, window in EDGES:
        whole.axvline(at, color="black", linestyle=":", linewidth=1.0)
        whole.text(at + 0.02, 0.95, name, transform=whole.get_xaxis_transform(), fontsize=7, va="top")
        whole.axvspan(*window, color="0.9", zorder=0)
    if "band_supply_current" in rows:
        whole.axhline(rows["band_supply_current"]["max"], color="black", linestyle="--", linewidth=0.8,
                      label="limit at tt")
    whole.set_xlim(*BAND_TIMING_SPAN_US)
    bottom, top = whole.get_ylim()
    whole.set_ylim(bottom - 0.4 * (top - bottom), top)
    whole.set_xlabel("time from the start of the supply ramp (us)")
    whole.set_ylabel("supply current (mA)")
    whole.legend(fontsize=6, loc="lower left", ncol=2)
    whole.grid(True, linewidth=0.4)
    whole.set_title(f"Dewal supply current through the BAND and LOWG edges, {about['netlist']}, "
                    f"{about['corners']}\n(band_supply_current's windows shaded)", fontsize=9)

    for panel, (name, at, window) in zip((axes["rise"], axes["fall"]), EDGES):
        panel.axhline(0, color="black", linewidth=0.6)
        panel.set_xlim(-50, (window[0] - at) * 1e3)
        panel.set_xlabel(f"time after {name} at {at:g} us (ns)")
        panel.set_title(f"{name}: change from the level settled after it", fontsize=8)
        panel.grid(True, linewidth=0.4)
        panel.legend(fontsize=6, loc="upper right")
    axes["rise"].set_ylabel("supply current less its settled level (mA)")
    return figure


def draw_compression(plt, data, corners, rows, about):
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 6.0), sharex=True, sharey=True)
    for panel in axes.flat[len(data):]:
        panel.set_visible(False)
    for panel, (name, curves) in zip(axes.flat, data.items()):
        transistors, model, settled = curves["transistors"], curves["model"], curves["settled"]
        panel.plot(transistors["power_dbm"], transistors["gain_db"], "o-", color="tab:blue", markersize=3,
                   linewidth=1.2, label=f"transistors, early windows ({about['source']})")
        if settled is not None:
            panel.plot(settled["power_dbm"], settled["gain_db"], "s-", color="tab:orange", markersize=3,
                       linewidth=1.0, label=f"transistors, settled ({settled[NETLIST_COLUMN]})")
        panel.plot(model["power_dbm"], model["gain_db"], "--", color="tab:green", linewidth=1.4, label="model")
        panel.set_title(corner_label(name, corners[name]), fontsize=8)
        panel.grid(True, linewidth=0.4)
    for panel in axes[1]:
        panel.set_xlabel("available input power (dBm)")
    for panel in axes[:, 0]:
        panel.set_ylabel("gain at 4 GHz (dB)")
    axes[0, 0].legend(fontsize=6, loc="lower left")
    figure.suptitle(f"Dewal low range, 4 GHz single tone: {about['netlist']} and model, {about['corners']}",
                    fontsize=9)
    return figure


def draw_iip3(plt, data, corners, rows, about):
    limit = rows["iip3_low"]["min"]
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 6.0), sharex=True, sharey=True)
    for panel in axes.flat[len(data):]:
        panel.set_visible(False)
    for panel, (name, table) in zip(axes.flat, data.items()):
        fit = table["fit"]
        power = table["power_dbm"]
        reach = np.linspace(power[0], max(power[-1], fit["iip3_dbm"]) + 2, 50)
        panel.plot(power, table["fundamental_dbm"], "o", markersize=3, label="fundamental, model")
        panel.plot(power, table["im3_dbm"], "s", markersize=3, label="IM3, model")
        panel.plot(reach, reach + fit["fundamental_offset"], "-", linewidth=0.8, color="tab:blue")
        panel.plot(reach, 3 * reach + fit["im3_offset"], "-", linewidth=0.8, color="tab:orange")
        panel.plot(fit["iip3_dbm"], fit["oip3_dbm"], "kx")
        transistors = table["transistors"]
        if transistors is not None:
            label = f"transistors ({transistors[NETLIST_COLUMN]})"
            panel.plot(transistors["power_dbm"], transistors["fundamental_dbm"], "o", markersize=6,
                       markerfacecolor="none", color="tab:blue", label=f"fundamental, {label}")
            panel.plot(transistors["power_dbm"], transistors["im3_dbm"], "s", markersize=6,
                       markerfacecolor="none", color="tab:orange", label=f"IM3, {label}")
        panel.axvline(limit, color="black", linestyle=":", linewidth=1.0, label=f"limit {limit:g} dBm")
        panel.set_title(f"{corner_label(name, corners[name])}, IIP3 {fit['iip3_dbm']:.1f} dBm", fontsize=8)
        panel.grid(True, linewidth=0.4)
        bottom = min(np.min(table["im3_dbm"]), np.min(table["fundamental_dbm"])) - 10
        panel.set_ylim(bottom, fit["oip3_dbm"] + 10)
    for panel in axes[1]:
        panel.set_xlabel("available input power per tone (dBm)")
    for panel in axes[:, 0]:
        panel.set_ylabel("output power into 50 ohm (dBm)")
    # One legend for every panel, since only some panels have transistor runs
    entries = {}
    for panel in axes.flat:
        for handle, label in zip(*panel.get_legend_handles_labels()):
            entries.setdefault(label, handle)
    axes[0, 0].legend(list(entries.values()), list(entries), fontsize=6, loc="upper left")
    figure.suptitle("Dewal low range, two tones at 3.995 and 4.005 GHz, model (lines) and transistors, "
                    f"{about['corners']}", fontsize=9)
    return figure


DRAW = {"sparameters": draw_sparameters, "noise": draw_noise, "startup": draw_startup,
        "band_sparameters": draw_band_sparameters, "band_timing": draw_band_timing,
        "compression": draw_compression, "iip3": draw_iip3}


def save(plt, figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise ValueError(f"{path} came out at {size // 1000} kB, over {MAX_BYTES // 1000} kB, and was removed")
    return size


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and figure table of Dewal from a sign-off run")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "dewal",
                        help="run folder of signoff/dewal.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file of the run")
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration with our own rows")
    parser.add_argument("--startup", type=Path, help="folder with CORNER/startup.txt (default: RUN/spec/startup)")
    parser.add_argument("--tone", type=Path, default=ROOT / "build" / "tone" / "extracted",
                        help="folder with the settled sweeps CORNER.csv of design/tone_sweep.py")
    parser.add_argument("--two-tone", type=Path, default=ROOT / "build" / "two_tone",
                        help="folder with the transistor two-tone runs CORNER.csv of design/two_tone.py")
    parser.add_argument("--settle-within", type=float, default=SETTLE_PERCENT,
                        help="settling of the supply current after the BAND and LOWG edges, percent of its level")
    parser.add_argument("--fit-below", type=float, default=IIP3_FIT_BELOW_DBM,
                        help="top level of the IIP3 lines, dBm per tone")
    parser.add_argument("--leave-out", action="append", default=[], choices=list(PLOTS), help="plot not drawn")
    parser.add_argument("--corner", action="append", default=[],
                        help="corners of a trial run, with commas between them (default: every corner)")
    options = parser.parse_args(argv)
    if not options.settle_within > 0:
        parser.error("--settle-within must be a positive percentage")
    if options.startup is None:
        options.startup = options.run / "spec" / "startup"

    try:
        if not options.run.is_dir():
            raise InputError(options.run, "no such run folder")
        corners, rows = read_limits(options.limits, options.config)
        chosen = [name for item in options.corner for name in item.split(",") if name]
        unknown = [name for name in chosen if name not in corners]
        if unknown:
            raise InputError(options.limits, f"no corner {', '.join(unknown)}")
        shown = {name: corners[name] for name in (chosen or corners)}
        values = read_values(options.run / "spec" / "values.csv", corners, rows)
        netlist = run_netlist(options.run / "spec" / "values.csv")
        about = {"source": netlist, "netlist": TITLES[netlist],
                 "corners": "every corner" if len(shown) == len(corners) else " and ".join(shown)}
        table = figure_table(values, shown, rows)

        # Every input is read before the first plot is drawn, so a missing file leaves no plot behind.
        data, problems = {}, []
        for plot in PLOTS:
            if plot in options.leave_out:
                print(f"left out: {plot} ({PLOTS[plot]} not drawn)")
                continue
            try:
                data[plot] = load(plot, options.run, shown, values, options)
            except ValueError as error:
                problems.append(f"{plot}: {error}")
        if problems:
            raise ValueError("missing or bad input, no plot drawn (--leave-out PLOT to skip one)\n  "
                             + "\n  ".join(problems))

        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        for plot, inputs in data.items():
            if plot == "sparameters":
                print(f"worst corner by s21_high: {inputs['worst']}")
            if plot == "band_sparameters":
                print(f"worst corner by band_s21_high: {inputs['worst']}")
            if plot == "band_timing":
                for name, trace in inputs.items():
                    levels = " and ".join(f"{edge['settled']:.3f} mA after {edge['name']}"
                                          for edge in trace["edges"])
                    times = " and ".join(f"{settle_text(edge, trace['percent'])} after {edge['name']}"
                                         for edge in trace["edges"])
                    print(f"supply current at {name}: {trace['low_range']:.3f} mA before BAND rises, {levels}; "
                          f"{times}")
            if plot == "iip3":
                for name, two_tone in inputs.items():
                    print(f"IIP3 at {name}, model, lines through the levels at or below "
                          f"{options.fit_below:g} dBm: {two_tone['fit']['iip3_dbm']:.2f} dBm")
            if plot == "compression":
                for name, curves in inputs.items():
                    for label in ("transistors", "model"):
                        p1db = input_p1db(curves[label]["power_dbm"], curves[label]["gain_db"])
                        text = "beyond the sweep" if p1db is None else f"{p1db:.2f} dBm"
                        print(f"input P1dB at {name}, {label}: {text}")
            path = options.doc / PLOTS[plot]
            size = save(plt, DRAW[plot](plt, inputs, shown, rows, about), path)
            print(f"wrote {path} ({size // 1000} kB)")
    except (ValueError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    print()
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
