#!/usr/bin/env python3
import argparse
import csv
import hashlib
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal.tone import emf_amplitude, fit_single_tone, fundamental  # noqa: E402

# SWEEP SETTINGS
FREQUENCY = 4e9
LEVELS_DBM = (-40, -32, -26, -22, -19, -16, -13, -10, -8, -6, -4, -2, 0, 3)
FIT_BELOW_DBM = -19.0
SETTLE_NS = 60.0
WINDOW_PERIODS = 40  # 10 ns
MAX_STEP_PS = 5.0
MAX_JOBS = 2

LIMITS = ROOT / "signoff" / "dewal.limits.toml"
IP_FILES = (
    "ind_q10.spice",
    "dewal_input.spice",
    "dewal_load.spice",
    "dewal_buffer.spice",
    "dewal_bias.spice",
    "dewal_range.spice",
    "dewal_core.spice",
    "dewal.spice",
)
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SIGNALS = ("v(source)", "v(rfout)", "v(xdut.g1)", "v(xdut.s1)", "v(xdut.xcore.d2)", "i(vid1)")
LOG_FAILURES = ("error", "failed", "transient op started", "timestep too small", "aborted")
CSV_COLUMNS = ("power_dbm", "gain_db", "phase_deg", "window_gain_db", "drift_db", "id1_ma")


class ToneError(RuntimeError):
    pass


# CORNERS AND KIT
def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ToneError(f"cannot read corners from {path}: {error}") from error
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
            raise ToneError(f"incomplete corner in {path}: {entry}") from error
    if not corners:
        raise ToneError(f"no [[corner]] entries in {path}")
    return corners


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToneError("PDK_ROOT is not set")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = [ngspice / "osdi" / name for name in OSDI_FILES]
    models = ngspice / "models"
    for path in osdi + [models / name for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")]:
        if not path.is_file():
            raise ToneError(f"kit file not found: {path}")
    return osdi, models


# DECKS
def write_spiceinit(folder, osdi):
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_length_ns(settle_ns):
    return settle_ns + WINDOW_PERIODS / FREQUENCY * 1e9


def write_deck(folder, name, corner, power_dbm, models, ip, settle_ns):
    emf = float(emf_amplitude(power_dbm))
    lines = [
        f"* Dewal low range, 4 GHz tone at {power_dbm:+g} dBm available, corner {name}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}",
    ]
    lines += [f".include {ip / file}" for file in IP_FILES]
    lines += [
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        "",
        "* SUPPLY AND RANGE PIN",
        "Vdd VDD 0 {vdd}",
        "Vlowg lowg_drive 0 {vdd}",
        "Rlowg lowg_drive LOWG 1k",
        "",
        "* RF PORTS",
        f"Vtone source 0 dc 0 sin(0 {emf:.9g} {FREQUENCY:g} 0)",
        "Rsource source RFIN 50",
        "Rload RFOUT 0 50",
        "",
        "* DUT WITH THE INPUT-STAGE AMMETER IN THE VSS_RF RETURN",
        "Xdut RFIN RFOUT VDD 0 VSS_RF LOWG dewal",
        "Vid1 VSS_RF 0 0",
        "",
        ".options method=gear reltol=1e-4 chgtol=1e-16",
        ".save " + " ".join(SIGNALS),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {run_length_ns(settle_ns):g}n 0 {MAX_STEP_PS:g}p",
        "wrdata level.dat " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ]
    (folder / "level.sp").write_text("\n".join(lines) + "\n")


def run_level(folder):
    data = folder / "level.dat"
    data.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "level.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "level.log").write_text(log)
    if run.returncode != 0:
        raise ToneError(f"ngspice failed in {folder} (exit {run.returncode}), see level.log")

    # A failed operating point falls back to a transient one with the bias unsettled,
    # and ngspice still exits 0, so the log is searched as well.
    for line in log.lower().splitlines():
        if any(word in line for word in LOG_FAILURES):
            raise ToneError(f"ngspice reported '{line.strip()}' in {folder}/level.log")
    return read_record(data)


def read_record(path):
    if not path.is_file():
        raise ToneError(f"ngspice wrote no data: {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise ToneError(f"empty record: {path}")
    header = rows[0].split()
    expected = ["time"] + list(SIGNALS)
    if [name.lower() for name in header] != expected:
        raise ToneError(f"unexpected columns in {path}: {header}")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise ToneError(f"garbled line in {path}") from error
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise ToneError(f"short line in {path}")
    return {name: table[:, index] for index, name in enumerate(expected)}


# MEASUREMENT
WINDOW_S = WINDOW_PERIODS / FREQUENCY
EARLY_START_S = 5e-9
KEYS = ("out", "vgs", "d2")


def window_starts(stop_s):
    # Three windows back to back at the end of the run, oldest first
    return [stop_s - (3 - index) * WINDOW_S for index in range(3)]


def measure_level(record, power_dbm, stop_s, folder):
    end = record["time"][-1]
    if end < stop_s * (1 - 1e-6):
        raise ToneError(f"run in {folder} stopped at {end * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")

    def tone(signal, start):
        try:
            return fundamental(record["time"], signal, FREQUENCY, start=start, periods=WINDOW_PERIODS)
        except ValueError as error:
            raise ToneError(f"{folder}: {error}") from error

    vgs = record["v(xdut.g1)"] - record["v(xdut.s1)"]
    windows = []
    for start in [EARLY_START_S] + window_starts(stop_s):
        source = tone(record["v(source)"], start)
        if not np.isfinite(source) or abs(source) == 0:
            raise ToneError(f"{folder}: no source tone in the window at {start * 1e9:.1f} ns")
        ratios = {
            "out": tone(record["v(rfout)"], start) / source,
            "vgs": tone(vgs, start) / source,
            "d2": tone(record["v(xdut.xcore.d2)"], start) / source,
        }
        if not all(np.isfinite(value) and value != 0 for value in ratios.values()):
            raise ToneError(f"{folder}: no tone at {power_dbm:+g} dBm in the window at {start * 1e9:.1f} ns")
        windows.append(ratios)

    # Nonuniform steps, so the mean is a time integral
    time_s = record["time"]
    inside = time_s >= window_starts(stop_s)[-1]
    span = time_s[inside][-1] - time_s[inside][0]
    id1 = float(np.trapezoid(record["i(vid1)"][inside], time_s[inside]) / span)
    if id1 < 1e-3:
        raise ToneError(f"{folder}: input-stage current {id1 * 1e3:.3f} mA, the bias did not start")

    return {
        "power_dbm": float(power_dbm),
        "early": windows[0],
        "windows": windows[1:],
        "last": windows[-1],
        "window_gain_db": 20 * math.log10(2 * abs(windows[-1]["out"])),
        "drift_db": 20 * math.log10(abs(windows[-1]["out"] / windows[-2]["out"])),
        "id1_ma": id1 * 1e3,
    }


# SETTLING EXTRAPOLATION
# Under a tone the gate bias and the coupling capacitors move to a new mean with a
# time constant of 50 to 70 ns, too slow to wait out at 5 ps steps. The last three
# windows are taken as a geometric decay toward the settled value, with one ratio per
# signal fitted over the small levels, where the bias network is linear and every level
# decays alike. The ratio is then applied to every level.
def settle(levels, fit_below_dbm):
    decay = {}
    for key in KEYS:
        small = [level for level in levels if level["power_dbm"] <= fit_below_dbm]
        first = np.array([level["windows"][1][key] - level["windows"][0][key] for level in small])
        second = np.array([level["windows"][2][key] - level["windows"][1][key] for level in small])
        if not np.any(first):
            raise ToneError(f"no settling seen in {key}, cannot estimate the decay")
        ratio = complex(np.sum(np.conj(first) * second) / np.sum(np.abs(first) ** 2))
        if not 0.05 < ratio.real < 0.95 or abs(ratio.imag) > 0.1 * ratio.real:
            raise ToneError(f"settling of {key} is no single decay (ratio {ratio:.3f} per window), "
                            "use a longer --settle")
        decay[key] = ratio

    for level in levels:
        last, before = level["windows"][2], level["windows"][1]
        level["ratio"] = {key: last[key] + (last[key] - before[key]) * decay[key] / (1 - decay[key])
                          for key in KEYS}
        level["gain_db"] = 20 * math.log10(2 * abs(level["ratio"]["out"]))
        level["phase_deg"] = math.degrees(np.angle(level["ratio"]["out"]))
    return decay


def fit(levels, key, fit_below_dbm, which="ratio"):
    power = np.array([level["power_dbm"] for level in levels])
    # Scaling by the nominal EMF makes the fit's describing function exactly the
    # measured ratio to the source, so the source's own phase drops out.
    tones = np.array([level[which][key] for level in levels]) * emf_amplitude(power)
    try:
        return fit_single_tone(power, tones, fit_below_dbm=fit_below_dbm)
    except ValueError as error:
        raise ToneError(f"fit of {key} failed: {error}") from error


# STAGE SPLIT
# The output ratio is the product vgs/source * d2/vgs * out/d2. For small drive the
# relative cubic terms (a3/a1) of the three factors add as complex numbers.
def stage_split(levels, fit_below_dbm):
    stages = {}
    for label, numerator, denominator in (
        ("input network to M1 vgs", "vgs", None),
        ("M1 and M2 to d2", "d2", "vgs"),
        ("buffer to RFOUT", "out", "d2"),
    ):
        adjusted = []
        for level in levels:
            ratio = level["ratio"][numerator]
            if denominator:
                ratio = ratio / level["ratio"][denominator]
            adjusted.append({"power_dbm": level["power_dbm"], "ratio": {"stage": ratio}})
        result = fit(adjusted, "stage", fit_below_dbm)
        stages[label] = result
    return stages


# SWEEP
def snapshot_ip(source, folder):
    # Every level includes the same copy, so an edit under ip/ during a sweep
    # cannot mix two circuits in one result.
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    for file in IP_FILES:
        shutil.copyfile(source / file, folder / file)
        digest.update((folder / file).read_bytes())
    return digest.hexdigest()[:12]


def sweep_corner(name, corner, args, osdi, models):
    base = args.out / name
    base.mkdir(parents=True, exist_ok=True)
    digest = snapshot_ip(args.ip, base / "ip")
    stop_s = run_length_ns(args.settle) * 1e-9
    folders = []
    for index, power in enumerate(args.levels):
        folder = base / f"level_{index:02d}"
        folder.mkdir(exist_ok=True)
        write_spiceinit(folder, osdi)
        write_deck(folder, name, corner, power, models, base / "ip", args.settle)
        folders.append(folder)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(run_level, folders))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing = {
        "wall_s": time.monotonic() - started,
        "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        "digest": digest,
    }

    levels = [measure_level(record, power, stop_s, folder)
              for record, power, folder in zip(records, args.levels, folders)]
    return levels, timing


def write_csv(path, levels):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for level in levels:
            writer.writerow([f"{level[column]:.6g}" for column in CSV_COLUMNS])


def report(name, corner, levels, timing, decay, args):
    result = fit(levels, "out", args.fit_below)
    early = fit(levels, "out", args.fit_below, which="early")
    window = WINDOW_S * 1e9
    fitted = [level["power_dbm"] for level in levels if level["power_dbm"] <= args.fit_below]
    top = max(levels, key=lambda level: level["power_dbm"])
    worst = max(levels, key=lambda level: abs(level["drift_db"]))
    compression = "beyond the sweep" if result.compression_dbm is None else f"{result.compression_dbm:.2f} dBm"
    verdict = "reaches" if result.iip3_dbm >= -5.0 else "falls short of"
    time_constant = -window / math.log(abs(decay["out"]))

    # SETTINGS
    print(f"corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"res_{corner['res']}, cap_{corner['cap']} (schematic, transistors)")
    print(f"  settling {args.settle:g} ns, windows of {WINDOW_PERIODS} periods ending at "
          f"{args.settle - window:g}, {args.settle:g} and {args.settle + window:g} ns, "
          f"max step {MAX_STEP_PS:g} ps, {len(levels)} levels")
    print(f"  ngspice {timing['cpu_s']:.0f} s of CPU, {timing['wall_s']:.0f} s wall with {args.jobs} job(s), "
          f"macro files {timing['digest']} from {args.ip}")

    # LEVELS
    print(f"  {'dBm':>6} {'gain dB':>8} {'phase':>8} {'window dB':>9} {'drift dB':>9} {'Id1 mA':>7}")
    for level in levels:
        mark = "fit" if level["power_dbm"] <= args.fit_below else ""
        print(f"  {level['power_dbm']:+6.1f} {level['gain_db']:8.3f} {level['phase_deg']:8.2f} "
              f"{level['window_gain_db']:9.3f} {level['drift_db']:+9.4f} {level['id1_ma']:7.3f} {mark}")

    # FIGURES
    print(f"  small-signal gain {20 * math.log10(2 * abs(result.linear)):.2f} dB at 4 GHz")
    print(f"  input P1dB {compression}")
    print(f"  extrapolated IIP3 {result.iip3_dbm:.2f} dBm, which {verdict} -5 dBm")
    print(f"  fit residual {result.residual:.2e} over {result.points} levels at or below {args.fit_below:g} dBm: "
          f"{', '.join(f'{power:+g}' for power in fitted)}")
    if max(fitted) > result.iip3_dbm - 10:
        print(f"  note: the fit reaches {max(fitted):+g} dBm, less than 10 dB below the IIP3")
    print(f"  cubic term at {math.degrees(np.angle(result.cubic / result.linear)):.1f} deg from the linear one")

    # SETTLING
    print(f"  settling decay {abs(decay['out']):.3f} per window (time constant {time_constant:.0f} ns), "
          f"last window {window:g} ns, top level drifts {top['drift_db']:+.4f} dB, largest drift "
          f"{worst['drift_db']:+.4f} dB at {worst['power_dbm']:+g} dBm")
    print(f"  IIP3 from the last window alone {fit(levels, 'out', args.fit_below, which='last').iip3_dbm:.2f} dBm, "
          f"from the window at {EARLY_START_S * 1e9:g} to {EARLY_START_S * 1e9 + window:g} ns "
          f"{early.iip3_dbm:.2f} dBm")

    # STAGES
    for label, stage in stage_split(levels, args.fit_below).items():
        relative = stage.cubic / stage.linear
        print(f"  stage {label:24s} IIP3 alone {stage.iip3_dbm:7.2f} dBm, "
              f"a3/a1 {abs(relative):.3g} /V2 at {math.degrees(np.angle(relative)):7.1f} deg")
    return result


# PLOT
def plot(args):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = read_corners()
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name in corners:
        path = args.out / f"{name}.csv"
        if not path.is_file():
            raise ToneError(f"no sweep for corner {name}: {path} (run the sweep first)")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != CSV_COLUMNS:
                raise ToneError(f"unexpected columns in {path}")
            rows = [{key: float(value) for key, value in row.items()} for row in reader]
        if not rows:
            raise ToneError(f"empty sweep: {path}")
        axes.plot([row["power_dbm"] for row in rows], [row["gain_db"] for row in rows], marker="o",
                  markersize=3, linewidth=1.2, label=name)
    axes.axvline(args.fit_below, color="grey", linestyle=":", linewidth=1.0, label="top of the IIP3 fit")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 4 GHz (dB)")
    axes.set_title("Dewal low range, 4 GHz single tone, schematic, settled", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=100)
    plt.close(figure)
    print(f"plot written to {args.plot} ({args.plot.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Low-range 4 GHz single-tone sweep of Dewal on transistors")
    parser.add_argument("--corner", action="append", default=[], help="corner name from the limits file")
    parser.add_argument("--settle", type=float, default=SETTLE_NS, help="ns of tone before the final window")
    parser.add_argument("--fit-below", type=float, default=FIT_BELOW_DBM, help="top level of the fit, dBm")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS_DBM), help="drive levels, dBm")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tone", help="folder for decks and results")
    parser.add_argument("--plot", type=Path, nargs="?", const=ROOT / "doc" / "low-range-compression.png",
                        help="plot gain against drive for every corner's CSV")
    args = parser.parse_args()

    try:
        if not args.corner and args.plot is None:
            raise ToneError("give at least one --corner, or --plot")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise ToneError(f"--jobs must lie between 1 and {MAX_JOBS}")
        if args.settle < EARLY_START_S * 1e9 + 2.5 * WINDOW_S * 1e9:
            raise ToneError(f"--settle must be at least {EARLY_START_S * 1e9 + 2.5 * WINDOW_S * 1e9:g} ns")
        if len(set(args.levels)) != len(args.levels):
            raise ToneError("a drive level is repeated")
        args.ip = args.ip.resolve()
        args.out = args.out.resolve()
        for file in IP_FILES:
            if not (args.ip / file).is_file():
                raise ToneError(f"macro file not found: {args.ip / file}")

        corners = read_corners()
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise ToneError(f"unknown corner {', '.join(unknown)}, the limits file has {', '.join(corners)}")
        osdi, models = kit_paths()
        args.out.mkdir(parents=True, exist_ok=True)

        for name in args.corner:
            levels, timing = sweep_corner(name, corners[name], args, osdi, models)
            decay = settle(levels, args.fit_below)
            write_csv(args.out / f"{name}.csv", levels)
            report(name, corners[name], levels, timing, decay, args)

        if args.plot is not None:
            plot(args)
    except (ToneError, OSError) as error:
        print(f"tone_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
