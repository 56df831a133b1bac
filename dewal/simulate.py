import csv
import hashlib
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from dewal.tone import emf_amplitude, fundamental

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
KIT_LIBRARIES = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")
LEAF_CELLS = ("dewal_input", "dewal_load", "dewal_buffer", "dewal_bias", "dewal_range", "dewal_band", "dewal_decap")
SCHEMATIC_FILES = ("ind_q10.spice", *(f"{cell}.spice" for cell in LEAF_CELLS), "dewal_core.spice", "dewal.spice")

# A failed operating point falls back to a transient one with the bias unsettled, and
# ngspice still exits 0, so the log is searched as well.
LOG_FAILURES = ("error", "failed", "transient op started", "timestep too small", "aborted")


class SimulationError(RuntimeError):
    pass


# CORNERS AND KIT
def read_corners(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read corners from {path}: {error}") from error
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corners[entry["name"]] = {
                "process": entry["process"],
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "res": entry.get("res", "typ"),
                "cap": entry.get("cap", "typ"),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"incomplete corner in {path}: {entry}") from error
    if not corners:
        raise SimulationError(f"no [[corner]] entries in {path}")
    return corners


def kit_paths():
    """The kit's OSDI device models and its ngspice model folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = [ngspice / "osdi" / name for name in KIT_OSDI]
    models = ngspice / "models"
    for path in osdi + [models / name for name in KIT_LIBRARIES]:
        if not path.is_file():
            raise SimulationError(f"kit file not found: {path}")
    return osdi, models


def corner_libraries(models, corner):
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}",
    ]


def write_spiceinit(folder, osdi, lines=()):
    text = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *lines]
    text += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(text) + "\n")


# MACRO FILES
def check_extracted_core(path):
    """Fail unless path holds one flat dewal_core subcircuit, as the sign-off extraction writes it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no extracted core at {path}, run 'signoff run signoff/dewal.toml' first")
    cells = []
    for line in path.read_text().lower().splitlines():
        fields = line.split()
        if fields and fields[0] == ".subckt" and len(fields) > 1:
            cells.append(fields[1])
        if fields and fields[0].startswith("x") and any(cell in fields for cell in LEAF_CELLS):
            raise SimulationError(f"{path} instantiates a leaf cell, so it is no extracted core")
    if cells != ["dewal_core"]:
        raise SimulationError(f"{path} defines {cells or 'no subcircuit'}, expected dewal_core alone")


def snapshot_macro(folder, ip, core=None):
    """Copy the macro's SPICE files into folder and return their names in include order and a digest.

    With core, that extracted netlist stands in for ip/dewal_core.spice and its leaves.
    """
    # Every run includes the same copy, so an edit under ip/ during a long sweep
    # cannot mix two circuits in one result.
    ip = Path(ip)
    if core is None:
        sources = [(ip / name, name) for name in SCHEMATIC_FILES]
    else:
        check_extracted_core(core)
        sources = [(ip / "ind_q10.spice", "ind_q10.spice"), (Path(core), "dewal_core.spice"),
                   (ip / "dewal.spice", "dewal.spice")]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    for source, name in sources:
        if not source.is_file():
            raise SimulationError(f"macro file not found: {source}")
        shutil.copyfile(source, folder / name)
        digest.update((folder / name).read_bytes())
    return [name for _, name in sources], digest.hexdigest()[:12]


# RUNS
def run_ngspice(folder, deck, records=()):
    """Run one deck in batch mode in its folder, and fail on any sign of a bad run.

    records are files the deck writes. They are removed first, so that a run that
    writes nothing cannot leave an older record to be read.
    """
    folder = Path(folder)
    log_path = folder / (Path(deck).stem + ".log")
    for record in records:
        (folder / record).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    log_path.write_text(log)
    if run.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / deck} (exit {run.returncode}), see {log_path}")
    for line in log.lower().splitlines():
        if any(word in line for word in LOG_FAILURES):
            raise SimulationError(f"ngspice reported '{line.strip()}' in {log_path}")
    return log


def read_wrdata(path, columns):
    """Columns of a 'wrdata' file written under 'set wr_singlescale' and 'set wr_vecnames'."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no data: {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise SimulationError(f"empty record: {path}")
    header = [name.lower() for name in rows[0].split()]
    if header != [name.lower() for name in columns]:
        raise SimulationError(f"unexpected columns in {path}: {rows[0].split()}")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise SimulationError(f"garbled line in {path}") from error
    if table.ndim != 2 or table.shape[1] != len(columns):
        raise SimulationError(f"short line in {path}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"non-finite value in {path}")
    return {name: table[:, index] for index, name in enumerate(columns)}


# CSV
def write_csv(path, columns, rows):
    """Numbers to 6 significant digits, strings as they are."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] if isinstance(row[column], str) else f"{row[column]:.6g}"
                             for column in columns])


def read_csv(path, columns, text=()):
    """Rows as dictionaries of numbers, except the columns named in text, which stay strings."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no such file: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != tuple(columns):
            raise SimulationError(f"unexpected columns in {path}: {reader.fieldnames}")
        try:
            rows = [{key: value if key in text else float(value) for key, value in row.items()}
                    for row in reader]
        except (TypeError, ValueError) as error:
            raise SimulationError(f"garbled row in {path}") from error
        if any(not row[key] for row in rows for key in text):
            raise SimulationError(f"empty field in {path}")
    if not rows:
        raise SimulationError(f"no rows in {path}")
    return rows


# TONE DECKS
def tone_sources(power_dbm, frequency):
    """The source lines of one tone at power_dbm available, from node source to ground."""
    emf = float(emf_amplitude(power_dbm))
    return [f"Vtone source 0 dc 0 sin(0 {emf:.9g} {frequency:.9g} 0)"]


def two_tone_sources(power_dbm, frequencies):
    """Two sources in series from node source to ground, each at power_dbm available."""
    emf = float(emf_amplitude(power_dbm))
    first, second = frequencies
    return [
        f"Vtone1 source mid dc 0 sin(0 {emf:.9g} {first:.9g} 0)",
        f"Vtone2 mid 0 dc 0 sin(0 {emf:.9g} {second:.9g} 0)",
    ]


def tone_deck(title, includes, power_dbm, frequency, stop_s, max_step_s, signals, low_range=True):
    """A deck that drives the macro from 50 ohm with one tone from its operating point.

    The input-stage current is read in the VSS_RF return (Vid1). The record goes to
    level.dat, one column per signal after time.
    """
    sources = tone_sources(power_dbm, frequency)
    return drive_deck(title, includes, sources, stop_s, max_step_s, signals, low_range)


def two_tone_deck(title, includes, power_dbm, frequencies, stop_s, max_step_s, signals, low_range=True):
    """As tone_deck, with two sources in series, each at power_dbm available from the 50 ohm."""
    sources = two_tone_sources(power_dbm, frequencies)
    return drive_deck(title, includes, sources, stop_s, max_step_s, signals, low_range)


def drive_deck(title, includes, sources, stop_s, max_step_s, signals, low_range=True):
    lines = [f"* {title}", *includes]
    lines += [
        "",
        "* SUPPLY, RANGE AND BAND PINS",
        "Vdd VDD 0 {vdd}",
        f"Vlowg lowg_drive 0 {'{vdd}' if low_range else '0'}",
        "Rlowg lowg_drive LOWG 1k",
        "Vband band_drive 0 0",
        "Rband band_drive BAND 1k",
        "",
        "* RF PORTS",
        *sources,
        "Rsource source RFIN 50",
        "Rload RFOUT 0 50",
        "",
        "* DUT WITH THE INPUT-STAGE AMMETER IN THE VSS_RF RETURN",
        "Xdut RFIN RFOUT VDD 0 VSS_RF LOWG 0 BAND dewal",
        "Vid1 VSS_RF 0 0",
        "",
        ".save " + " ".join(signals),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step_s / 5:.4g} {stop_s:.6g} 0 {max_step_s:.4g}",
        "wrdata level.dat " + " ".join(signals),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_run_length(record, stop_s, where):
    end = record["time"][-1]
    if end < stop_s * (1 - 1e-6):
        raise SimulationError(f"run in {where} stopped at {end * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")


def window_ratio(record, numerator, denominator, frequency, start, periods, where):
    """Complex ratio of two signals' fundamentals over one window.

    numerator and denominator are arrays or signal names in the record.
    """
    def tone(signal):
        values = record[signal] if isinstance(signal, str) else signal
        try:
            return fundamental(record["time"], values, frequency, start=start, periods=periods)
        except ValueError as error:
            raise SimulationError(f"{where}: {error}") from error

    bottom = tone(denominator)
    if not np.isfinite(bottom) or abs(bottom) == 0:
        raise SimulationError(f"{where}: no tone in the reference signal at {start * 1e9:.1f} ns")
    ratio = tone(numerator) / bottom
    if not np.isfinite(ratio) or ratio == 0:
        raise SimulationError(f"{where}: no tone in the window at {start * 1e9:.1f} ns")
    return ratio
