#!/usr/bin/env python3
import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal.simulate import (  # noqa: E402
    SimulationError,
    check_extracted_core,
    check_run_length,
    corner_libraries,
    kit_paths,
    read_corners,
    read_csv,
    read_wrdata,
    run_ngspice,
    snapshot_macro,
    tone_deck,
    window_ratio,
    write_csv,
    write_spiceinit,
)
from dewal.tone import emf_amplitude, fit_single_tone  # noqa: E402

# SWEEP SETTINGS
FREQUENCY = 4e9
LEVELS_DBM = (-29, -24, -19, -12, -7, -4, -1)  # the fit's three are the model bench's
FIT_BELOW_DBM = -19.0
SETTLE_NS = 50.0
WINDOW_PERIODS = 40  # 10 ns
MAX_STEP_PS = 5.0
MAX_JOBS = 2
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-16"

LIMITS = ROOT / "signoff" / "dewal.limits.toml"
SIGNALS = ("v(source)", "v(rfout)", "v(xdut.g1)", "v(xdut.s1)", "v(xdut.xcore.d2)", "i(vid1)")
CSV_COLUMNS = ("power_dbm", "gain_db", "phase_deg", "window_gain_db", "drift_db", "id1_ma", "netlist")

# Windows from the operating point, beside the settled figure: the model bench's own
# window, and the 10 ns one of the earlier sweeps
EARLY_WINDOWS = {"1 to 3 ns": (1e-9, 8), "5 to 15 ns": (5e-9, 40)}
WINDOW_S = WINDOW_PERIODS / FREQUENCY
KEYS = ("out", "vgs", "d2")


# NETLIST
def netlist_name(args):
    return "schematic" if args.core is None else "extracted"


def netlist_label(args):
    if args.core is None:
        return f"schematic, {args.ip}"
    return f"extracted core, {args.core}"


# DECKS
def run_length_ns(settle_ns):
    return settle_ns + WINDOW_S * 1e9


def level_deck(name, corner, power_dbm, models, files, args):
    includes = corner_libraries(models, corner)
    includes += [f".include {args.out / name / 'ip' / file}" for file in files]
    includes += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", OPTIONS]
    title = f"Dewal low range, 4 GHz tone at {power_dbm:+g} dBm available, corner {name}, {netlist_name(args)}"
    return tone_deck(title, includes, power_dbm, FREQUENCY, run_length_ns(args.settle) * 1e-9,
                     MAX_STEP_PS * 1e-12, SIGNALS)


def run_level(folder):
    run_ngspice(folder, "level.sp", records=["level.dat"])
    return read_wrdata(folder / "level.dat", ("time",) + SIGNALS)


# MEASUREMENT
def window_starts(stop_s):
    # Three windows back to back at the end of the run, oldest first
    return [stop_s - (3 - index) * WINDOW_S for index in range(3)]


def measure_level(record, power_dbm, stop_s, folder):
    check_run_length(record, stop_s, folder)
    vgs = record["v(xdut.g1)"] - record["v(xdut.s1)"]

    def ratios(start, periods):
        where = f"{folder}, {power_dbm:+g} dBm"
        return {
            "out": window_ratio(record, "v(rfout)", "v(source)", FREQUENCY, start, periods, where),
            "vgs": window_ratio(record, vgs, "v(source)", FREQUENCY, start, periods, where),
            "d2": window_ratio(record, "v(xdut.xcore.d2)", "v(source)", FREQUENCY, start, periods, where),
        }

    windows = [ratios(start, WINDOW_PERIODS) for start in window_starts(stop_s)]
    early = {label: ratios(start, periods) for label, (start, periods) in EARLY_WINDOWS.items()}

    # Nonuniform steps, so the mean is a time integral
    time_s = record["time"]
    inside = time_s >= window_starts(stop_s)[-1]
    span = time_s[inside][-1] - time_s[inside][0]
    id1 = float(np.trapezoid(record["i(vid1)"][inside], time_s[inside]) / span)
    if id1 < 1e-3:
        raise SimulationError(f"{folder}: input-stage current {id1 * 1e3:.3f} mA, the bias did not start")

    return {
        "power_dbm": float(power_dbm),
        "early": early,
        "windows": windows,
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
    small = [level for level in levels if level["power_dbm"] <= fit_below_dbm]
    if not small:
        raise SimulationError(f"no level at or below {fit_below_dbm:g} dBm to fit the settling on")
    decay = {}
    for key in KEYS:
        first = np.array([level["windows"][1][key] - level["windows"][0][key] for level in small])
        second = np.array([level["windows"][2][key] - level["windows"][1][key] for level in small])
        if not np.any(first):
            raise SimulationError(f"no settling seen in {key}, cannot estimate the decay")
        ratio = complex(np.sum(np.conj(first) * second) / np.sum(np.abs(first) ** 2))
        if not 0.05 < ratio.real < 0.95 or abs(ratio.imag) > 0.1 * ratio.real:
            raise SimulationError(f"settling of {key} is no single decay (ratio {ratio:.3f} per window), "
                                  "use a longer --settle")
        decay[key] = ratio

    for level in levels:
        last, before = level["windows"][2], level["windows"][1]
        level["ratio"] = {key: last[key] + (last[key] - before[key]) * decay[key] / (1 - decay[key])
                          for key in KEYS}
        level["gain_db"] = 20 * math.log10(2 * abs(level["ratio"]["out"]))
        level["phase_deg"] = math.degrees(np.angle(level["ratio"]["out"]))
    return decay


def fit(levels, key, fit_below_dbm, pick=lambda level: level["ratio"]):
    power = np.array([level["power_dbm"] for level in levels])
    # Scaling by the nominal EMF makes the fit's describing function exactly the
    # measured ratio to the source, so the source's own phase drops out.
    tones = np.array([pick(level)[key] for level in levels]) * emf_amplitude(power)
    try:
        return fit_single_tone(power, tones, fit_below_dbm=fit_below_dbm)
    except ValueError as error:
        raise SimulationError(f"fit of {key} failed: {error}") from error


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
        stages[label] = fit(adjusted, "stage", fit_below_dbm)
    return stages


# SWEEP
def sweep_corner(name, corner, args, osdi, models):
    base = args.out / name
    base.mkdir(parents=True, exist_ok=True)
    files, digest = snapshot_macro(base / "ip", args.ip, args.core)
    stop_s = run_length_ns(args.settle) * 1e-9
    folders = []
    for index, power in enumerate(args.levels):
        folder = base / f"level_{index:02d}"
        folder.mkdir(exist_ok=True)
        write_spiceinit(folder, osdi)
        (folder / "level.sp").write_text(level_deck(name, corner, power, models, files, args))
        folders.append(folder)

    # Strongest drive first, because it runs longest and would otherwise hold up the end of the corner
    order = sorted(range(len(folders)), key=lambda index: -args.levels[index])
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        finished = dict(zip(order, pool.map(run_level, [folders[index] for index in order])))
    records = [finished[index] for index in range(len(folders))]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing = {
        "wall_s": time.monotonic() - started,
        "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        "digest": digest,
    }

    levels = [measure_level(record, power, stop_s, folder)
              for record, power, folder in zip(records, args.levels, folders)]
    return levels, timing


def report(name, corner, levels, timing, decay, args):
    result = fit(levels, "out", args.fit_below)
    window = WINDOW_S * 1e9
    fitted = [level["power_dbm"] for level in levels if level["power_dbm"] <= args.fit_below]
    top = max(levels, key=lambda level: level["power_dbm"])
    worst = max(levels, key=lambda level: abs(level["drift_db"]))
    compression = "beyond the sweep" if result.compression_dbm is None else f"{result.compression_dbm:.2f} dBm"
    verdict = "reaches" if result.iip3_dbm >= -5.0 else "falls short of"
    time_constant = -window / math.log(abs(decay["out"]))

    # SETTINGS
    print(f"corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"res_{corner['res']}, cap_{corner['cap']}, transistors")
    print(f"  netlist: {netlist_label(args)}")
    print(f"  settling {args.settle:g} ns, windows of {WINDOW_PERIODS} periods ending at "
          f"{args.settle - window:g}, {args.settle:g} and {args.settle + window:g} ns, "
          f"max step {MAX_STEP_PS:g} ps, {len(levels)} levels")
    print(f"  ngspice {timing['cpu_s']:.0f} s of CPU, {timing['wall_s']:.0f} s wall with {args.jobs} job(s), "
          f"macro files {timing['digest']}")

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
    last = fit(levels, "out", args.fit_below, pick=lambda level: level["last"])
    print(f"  IIP3 from the last window alone {last.iip3_dbm:.2f} dBm")
    for label in EARLY_WINDOWS:
        early = fit(levels, "out", args.fit_below, pick=lambda level: level["early"][label])
        gain = 20 * math.log10(2 * abs(early.linear))
        print(f"  IIP3 from the window at {label} {early.iip3_dbm:.2f} dBm, gain {gain:.2f} dB, "
              f"residual {early.residual:.1e}")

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

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    netlists = set()
    for name in read_corners(LIMITS):
        rows = read_csv(args.out / f"{name}.csv", CSV_COLUMNS, text=("netlist",))
        netlists.update(row["netlist"] for row in rows)
        axes.plot([row["power_dbm"] for row in rows], [row["gain_db"] for row in rows], marker="o",
                  markersize=3, linewidth=1.2, label=name)
    if len(netlists) != 1:
        raise SimulationError(f"the sweeps in {args.out} mix netlists: {', '.join(sorted(netlists))}")
    axes.axvline(args.fit_below, color="grey", linestyle=":", linewidth=1.0, label="top of the IIP3 fit")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 4 GHz (dB)")
    core = "extracted core" if netlists == {"extracted"} else "schematic"
    axes.set_title(f"Dewal low range, 4 GHz single tone, {core}, settled", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=100)
    plt.close(figure)
    print(f"plot written to {args.plot} ({args.plot.stat().st_size // 1024} kB) from {args.out}")


def main():
    parser = argparse.ArgumentParser(description="Low-range 4 GHz single-tone sweep of Dewal on transistors")
    parser.add_argument("--corner", action="append", default=[], help="corner name from the limits file")
    parser.add_argument("--core", type=Path,
                        help="extracted dewal_core netlist to run in place of the schematic, "
                             "for example build/signoff/dewal/netlists/dewal_core.spice")
    parser.add_argument("--settle", type=float, default=SETTLE_NS, help="ns of tone before the final window")
    parser.add_argument("--fit-below", type=float, default=FIT_BELOW_DBM, help="top level of the fit, dBm")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS_DBM), help="drive levels, dBm")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path,
                        help="folder for decks and results, by default build/tone/extracted or build/tone/schematic")
    parser.add_argument("--plot", type=Path, nargs="?", const=ROOT / "doc" / "low-range-compression.png",
                        help="plot gain against drive from every corner's CSV in the output folder")
    args = parser.parse_args()

    try:
        if not args.corner and args.plot is None:
            raise SimulationError("give at least one --corner, or --plot")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SimulationError(f"--jobs must lie between 1 and {MAX_JOBS}")
        if args.settle < 3 * WINDOW_S * 1e9:
            raise SimulationError(f"--settle must be at least {3 * WINDOW_S * 1e9:g} ns")
        if len(set(args.levels)) != len(args.levels):
            raise SimulationError("a drive level is repeated")
        args.ip = args.ip.resolve()
        if args.core is not None:
            args.core = args.core.resolve()
            check_extracted_core(args.core)
        if args.out is None:
            args.out = ROOT / "build" / "tone" / netlist_name(args)
        args.out = args.out.resolve()

        corners = read_corners(LIMITS)
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise SimulationError(f"unknown corner {', '.join(unknown)}, the limits file has {', '.join(corners)}")
        if args.corner:
            osdi, models = kit_paths()
            args.out.mkdir(parents=True, exist_ok=True)

        for name in args.corner:
            levels, timing = sweep_corner(name, corners[name], args, osdi, models)
            decay = settle(levels, args.fit_below)
            for level in levels:
                level["netlist"] = netlist_name(args)
            write_csv(args.out / f"{name}.csv", CSV_COLUMNS, levels)
            report(name, corners[name], levels, timing, decay, args)

        if args.plot is not None:
            plot(args)
    except (SimulationError, OSError) as error:
        print(f"tone_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
