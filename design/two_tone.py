#!/usr/bin/env python3
import argparse
import math
import re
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
    two_tone_deck,
    write_csv,
    write_spiceinit,
)
from dewal.tone import emf_amplitude, fundamental, load_power_dbm, two_tone_iip3_dbm  # noqa: E402

# RUN SETTINGS
TONES = (3.995e9, 4.005e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
EMPTY_BIN = 3.990e9  # between a tone and its IM3, nothing should land here
LEVELS_DBM = (-25.0,)
CORNERS = ("ss_hot", "ss_cold")
SETTLE_NS = 200.0
WINDOW_NS = 200.0  # whole periods of both tones and both products, a 5 MHz grid
# A cap only: under it the error control at reltol 1e-4 sets the step, which does not converge
# IM3 at -25 dBm a tone (Low-range linearity record)
MAX_STEP_PS = 5.0
MAX_JOBS = 2
LOAD_RESISTANCE = 50.0
OPTIONS = ".options method=gear reltol=1e-4 chgtol=1e-16"
FLOOR_MARGIN_DB = 10.0

LIMITS = ROOT / "signoff" / "dewal.limits.toml"
CORE = ROOT / "build" / "signoff" / "dewal" / "netlists" / "dewal_core.spice"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "dewal"
SIGNALS = ("v(source)", "v(rfout)", "v(xdut.g1)", "i(vid1)")
CSV_COLUMNS = ("power_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm", "floor_dbm", "id1_ma", "netlist")
MODEL_FIGURE = re.compile(r"^\s*iip3_lo_dbm\s*=\s*(\S+)\s*$")


# RUNS
def level_folder(base, power_dbm):
    return base / f"level_{power_dbm:+.0f}dbm"


def write_level(base, name, corner, power_dbm, models, osdi, files, args):
    folder = level_folder(base, power_dbm)
    folder.mkdir(exist_ok=True)
    write_spiceinit(folder, osdi)
    includes = corner_libraries(models, corner)
    includes += [f".include {base / 'ip' / file}" for file in files]
    includes += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}", OPTIONS]
    title = (f"Dewal low range, two tones at 3.995 and 4.005 GHz, {power_dbm:+g} dBm each, "
             f"corner {name}, extracted core")
    stop_s = (args.settle + WINDOW_NS) * 1e-9
    deck = two_tone_deck(title, includes, power_dbm, TONES, stop_s, MAX_STEP_PS * 1e-12, SIGNALS)
    (folder / "level.sp").write_text(deck)
    return folder


def run_level(folder):
    started = time.monotonic()
    run_ngspice(folder, "level.sp", records=["level.dat"])
    return read_wrdata(folder / "level.dat", ("time",) + SIGNALS), time.monotonic() - started


# MEASUREMENT
def measure(record, power_dbm, args, where):
    start = args.settle * 1e-9
    stop = (args.settle + WINDOW_NS) * 1e-9
    check_run_length(record, stop, where)

    def tone(signal, frequency):
        periods = round(WINDOW_NS * 1e-9 * frequency)
        try:
            return fundamental(record["time"], record[signal], frequency, start=start, periods=periods)
        except ValueError as error:
            raise SimulationError(f"{where}: {error}") from error

    # The two sources must give exactly the nominal EMF at each tone
    emf = float(emf_amplitude(power_dbm))
    for frequency in TONES:
        drive = abs(tone("v(source)", frequency))
        if abs(drive / emf - 1) > 1e-3:
            raise SimulationError(f"{where}: source tone at {frequency / 1e9:.3f} GHz is {drive:.6g} V, "
                                  f"expected {emf:.6g} V")

    tones = [load_power_dbm(tone("v(rfout)", frequency), LOAD_RESISTANCE) for frequency in TONES]
    products = [load_power_dbm(tone("v(rfout)", frequency), LOAD_RESISTANCE) for frequency in PRODUCTS]
    floor_dbm = load_power_dbm(tone("v(rfout)", EMPTY_BIN), LOAD_RESISTANCE)
    if not all(math.isfinite(value) for value in tones + products):
        raise SimulationError(f"{where}: no output at a tone or an IM3 product")
    if max(products) - floor_dbm < FLOOR_MARGIN_DB:
        raise SimulationError(f"{where}: IM3 {max(products):.2f} dBm lies within {FLOOR_MARGIN_DB:g} dB of "
                              f"the empty bin at 3.990 GHz ({floor_dbm:.2f} dBm)")

    # Bias drift over the window, from the mean of g1 over its first and last 20 ns
    time_s = record["time"]

    def mean(signal, first, last):
        inside = (time_s >= first) & (time_s <= last)
        return float(np.trapezoid(record[signal][inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0]))

    g1_drift = mean("v(xdut.g1)", stop - 20e-9, stop) - mean("v(xdut.g1)", start, start + 20e-9)
    id1 = mean("i(vid1)", start, stop)
    if id1 < 1e-3:
        raise SimulationError(f"{where}: input-stage current {id1 * 1e3:.3f} mA, the bias did not start")

    # Worst side, as the model bench takes it
    fundamental_dbm, im3_dbm = min(tones), max(products)
    return {
        "power_dbm": power_dbm,
        "tones_dbm": tones,
        "products_dbm": products,
        "fundamental_dbm": fundamental_dbm,
        "im3_dbm": im3_dbm,
        "iip3_dbm": two_tone_iip3_dbm(power_dbm, fundamental_dbm, im3_dbm),
        "sides_dbm": [two_tone_iip3_dbm(power_dbm, tone_dbm, product) for tone_dbm, product in zip(tones, products)],
        "floor_dbm": floor_dbm,
        "g1_drift_mv": g1_drift * 1e3,
        "id1_ma": id1 * 1e3,
        "netlist": "extracted",
    }


# MODEL BENCH FIGURE
def model_figure(run, name):
    """The model bench's iip3_lo_dbm at this corner, or None where the sign-off run has none."""
    log = run / "spec" / "model" / name / "command.log"
    if not log.is_file():
        return None, log
    values = [MODEL_FIGURE.match(line) for line in log.read_text().splitlines()]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise SimulationError(f"{log}: {len(values)} lines 'iip3_lo_dbm = X', expected one")
    try:
        value = float(values[0])
    except ValueError as error:
        raise SimulationError(f"{log}: iip3_lo_dbm is '{values[0]}', no number") from error
    if not math.isfinite(value):
        raise SimulationError(f"{log}: iip3_lo_dbm is {value}")
    return value, log


def model_levels(run, name):
    path = run / "spec" / "model" / name / "model_two_tone.csv"
    if not path.is_file():
        return {}
    rows = read_csv(path, ("power_dbm", "fundamental_dbm", "im3_dbm"))
    return {row["power_dbm"]: two_tone_iip3_dbm(row["power_dbm"], row["fundamental_dbm"], row["im3_dbm"])
            for row in rows}


# REPORT
def report(name, corner, results, digest, args):
    print(f"corner {name}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
          f"res_{corner['res']}, cap_{corner['cap']}, transistors, low range")
    print(f"  netlist: extracted core, {args.core}")
    print(f"  tones at 3.995 and 4.005 GHz from 50 ohm, {args.settle:g} ns from the operating point, "
          f"then a {WINDOW_NS:g} ns window, max step {MAX_STEP_PS:g} ps")
    print(f"  macro files {digest}")
    print(f"  {'dBm/tone':>8} {'tones dBm':>17} {'IM3 dBm':>17} {'gain dB':>8} {'IIP3 dBm':>17} "
          f"{'floor dBm':>9} {'g1 mV':>7} {'Id1 mA':>7} {'run s':>6}")
    for result in results:
        tones = "/".join(f"{value:.2f}" for value in result["tones_dbm"])
        products = "/".join(f"{value:.2f}" for value in result["products_dbm"])
        sides = "/".join(f"{value:.2f}" for value in result["sides_dbm"])
        gain = result["fundamental_dbm"] - result["power_dbm"]
        print(f"  {result['power_dbm']:+8.1f} {tones:>17} {products:>17} {gain:8.2f} {sides:>17} "
              f"{result['floor_dbm']:9.2f} {result['g1_drift_mv']:+7.3f} {result['id1_ma']:7.3f} "
              f"{result['run_s']:6.0f}")
    for result in results:
        print(f"  IIP3 {result['iip3_dbm']:.2f} dBm at {result['power_dbm']:+g} dBm per tone "
              f"(lower tone and higher IM3 of the two sides)")


def compare(name, results, args):
    """Print the model bench's figure beside ours, and return False where it is missing."""
    value, log = model_figure(args.signoff, name)
    if value is None:
        print(f"  model: no model bench figure at {name}, {log} does not exist")
        return False
    ours = {result["power_dbm"]: result["iip3_dbm"] for result in results}
    reference = ours.get(-25.0)
    if reference is None:
        print(f"  model: iip3_lo_dbm {value:.2f} dBm from {log}, no transistor run at -25 dBm per tone to compare")
    else:
        print(f"  model: iip3_lo_dbm {value:.2f} dBm from {log}, transistors {reference:.2f} dBm, "
              f"model minus transistors {value - reference:+.2f} dB")
    for power, model in sorted(model_levels(args.signoff, name).items()):
        if power in ours:
            print(f"  model at {power:+g} dBm per tone {model:.2f} dBm, transistors {ours[power]:.2f} dBm, "
                  f"difference {model - ours[power]:+.2f} dB")
    return True


def main():
    parser = argparse.ArgumentParser(description="Low-range two-tone IIP3 of Dewal on the extracted core")
    parser.add_argument("--corner", action="append", help=f"corner name, by default {' and '.join(CORNERS)}")
    parser.add_argument("--core", type=Path, default=CORE, help="extracted dewal_core netlist")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS_DBM), help="dBm per tone")
    parser.add_argument("--settle", type=float, default=SETTLE_NS, help="ns of tones before the window")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_RUN,
                        help="sign-off run folder whose model bench gives the comparison")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "two_tone", help="folder for decks and results")
    args = parser.parse_args()

    try:
        args.corner = args.corner or list(CORNERS)
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SimulationError(f"--jobs must lie between 1 and {MAX_JOBS}")
        if args.settle < 0:
            raise SimulationError("--settle must not be negative")
        if len(set(args.levels)) != len(args.levels):
            raise SimulationError("a drive level is repeated")
        args.core, args.ip, args.out, args.signoff = (
            path.resolve() for path in (args.core, args.ip, args.out, args.signoff))
        check_extracted_core(args.core)
        corners = read_corners(LIMITS)
        unknown = [name for name in args.corner if name not in corners]
        if unknown:
            raise SimulationError(f"unknown corner {', '.join(unknown)}, the limits file has {', '.join(corners)}")
        osdi, models = kit_paths()

        # DECKS
        runs = []
        digests = {}
        for name in args.corner:
            base = args.out / name
            files, digests[name] = snapshot_macro(base / "ip", args.ip, args.core)
            for power in args.levels:
                folder = write_level(base, name, corners[name], power, models, osdi, files, args)
                runs.append((name, power, folder))

        # SIMULATION
        started = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            finished = list(pool.map(run_level, [folder for _, _, folder in runs]))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f} s of CPU, "
              f"{time.monotonic() - started:.0f} s wall for {len(runs)} runs with {args.jobs} job(s)")

        # RESULTS
        missing = []
        for name in args.corner:
            results = []
            for (corner, power, folder), (record, seconds) in zip(runs, finished):
                if corner == name:
                    results.append(measure(record, power, args, folder) | {"run_s": seconds})
            write_csv(args.out / f"{name}.csv", CSV_COLUMNS, results)
            report(name, corners[name], results, digests[name], args)
            if not compare(name, results, args):
                missing.append(name)
        if missing:
            raise SimulationError(f"no model bench figure to compare at {', '.join(missing)} in {args.signoff}")
    except (SimulationError, OSError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
