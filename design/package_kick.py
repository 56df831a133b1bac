#!/usr/bin/env python3
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import package_sweep  # noqa: E402
from dewal import ringing  # noqa: E402
from dewal.simulate import (  # noqa: E402
    SimulationError,
    check_extracted_core,
    kit_paths,
    read_corners,
    run_ngspice,
    snapshot_macro,
    write_csv,
    write_spiceinit,
)

# CASES
CORNERS = package_sweep.CORNERS
RANGES = ("high", "low")
LOADS = {
    "port": ("50 ohm", ["Rload RFOUT 0 50"]),
    "reactive": ("0.2 nH + 0.5 ohm", ["Lreactive RFOUT reactive 0.2n", "Rreactive reactive 0 0.5"]),
}
MAX_JOBS = 2

# KICK AND RUN
KICK_A = 2e-3
KICK_START_S = 50e-12
KICK_WIDTH_S = 20e-12
KICK_EDGE_S = 1e-12
KICK_END_S = KICK_START_S + KICK_WIDTH_S + 2 * KICK_EDGE_S
STOP_S = 4e-9
MAX_STEP_S = 5e-12

PORTS = "* PORTS AT THE BOARD'S GROUND"
PORT_ELEMENTS = ("esource", "rsource", "v1", "v2")
RANGE_LINE = ".param lowg_on=0"
RECORD = "kick.dat"
OUT = ROOT / "build" / "package_kick"
CSV_COLUMNS = ("corner", "range", "load", "frequency_ghz", "decay_ns", "growth_per_ns", "last_first", "peaks",
               "verdict", "run_s")


# DECK
def kick_source():
    rise = KICK_START_S + KICK_EDGE_S
    fall = rise + KICK_WIDTH_S
    points = [(0, 0), (KICK_START_S, 0), (rise, KICK_A), (fall, KICK_A), (KICK_END_S, 0)]
    return "Ikick 0 RFOUT pwl(" + " ".join(f"{time:.4g} {current:g}" for time, current in points) + ")"


def kick_deck(template, title, corner, models, snapshot, files, low_range, load):
    """The package bench's circuit with RFIN in 50 ohm, the given load at RFOUT and a current kick into it."""
    deck = package_sweep.package_deck(template, title, corner, models, snapshot, files)
    if deck.count(f"\n{PORTS}\n") != 1 or deck.count("\n.control") != 1:
        raise SimulationError(f"{package_sweep.DECK} needs one '{PORTS}' section and one .control block")
    circuit, _, rest = deck.partition(f"\n{PORTS}\n")
    ports = rest.partition("\n.control")[0]
    elements = sorted(line.split()[0].lower() for line in ports.splitlines()
                      if line.strip() and not line.startswith("*"))
    if elements != sorted(PORT_ELEMENTS):
        raise SimulationError(f"{package_sweep.DECK}: its port section holds {elements}, expected {PORT_ELEMENTS}")
    if circuit.count(f"\n{RANGE_LINE}\n") != 1:
        raise SimulationError(f"{package_sweep.DECK} needs one '{RANGE_LINE}' line")
    circuit = circuit.replace(f"\n{RANGE_LINE}\n", f"\n.param lowg_on={int(low_range)}\n")

    lines = [
        circuit.rstrip(),
        "",
        "* Trapezoidal integration, with the other transients' charge tolerance. Gear's numerical",
        "* damping hides a growing ring (at 5 ps it understated the growth at ff_cold by 6%), and gear",
        "* stopped at 20 fs in the high range at ss_hot with the reactive load, the time step too small",
        "* on LOWG. With trap, 5 ps gives the growth rate within 0.5% of 2 ps.",
        ".options method=trap chgtol=1e-16",
        "",
        "* RFIN IN 50 OHM, LOAD AND KICK AT RFOUT",
        "Rsource RFIN 0 50",
        *LOADS[load][1],
        kick_source(),
        "",
        ".save v(RFOUT)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
        f"wrdata {RECORD} v(RFOUT)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def cases(names):
    return [(name, band, load) for name in names for band in RANGES for load in LOADS]


def prepare(args, corners, osdi, models):
    files, digest = snapshot_macro(args.out / "ip", args.ip, args.core)
    template = package_sweep.DECK.read_text()
    folders = []
    for name, band, load in cases(args.corner):
        folder = args.out / name / f"{band}_{load}"
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder, osdi)
        title = (f"Dewal in its package, kicked at RFOUT, corner {name}, {band} range, "
                 f"{LOADS[load][0]} at RFOUT, extracted core")
        deck = kick_deck(template, title, corners[name], models, args.out / "ip", files, band == "low", load)
        (folder / "kick.sp").write_text(deck)
        folders.append(folder)
    return folders, digest


def run_case(folder):
    """The ringing's figures and the run's seconds, or None and the reason it failed."""
    started = time.monotonic()
    try:
        run_ngspice(folder, "kick.sp", records=(RECORD,))
        result, problem = ringing.measure(folder / RECORD, KICK_START_S, KICK_END_S), None
    except (SimulationError, ValueError) as error:
        result, problem = None, str(error)
    return result, time.monotonic() - started, problem


def row_of(name, band, load, result, seconds):
    if result is None:
        return {"corner": name, "range": band, "load": LOADS[load][0], "frequency_ghz": "", "decay_ns": "",
                "growth_per_ns": "", "last_first": "", "peaks": "", "verdict": "failed", "run_s": seconds}
    rate = result["rate"]
    return {
        "corner": name, "range": band, "load": LOADS[load][0],
        "frequency_ghz": "" if result["frequency"] is None else result["frequency"] / 1e9,
        "decay_ns": result["decay"] * 1e9 if rate < 0 else "",
        "growth_per_ns": rate / 1e9 if rate >= 0 else "",
        "last_first": result["ratio"], "peaks": str(result["peaks"]),
        "verdict": result["verdict"], "run_s": seconds,
    }


def every_case_decays(rows):
    return bool(rows) and all(row["verdict"] == "decays" for row in rows)


# TABLE
def table(rows):
    lines = [f"{'corner':8} {'range':5} {'load':16} {'GHz':>6} {'decay or growth':>16} {'last/first':>10} "
             f"{'verdict':15} {'run s':>6}"]
    for row in rows:
        if row["verdict"] == "failed":
            lines.append(f"{row['corner']:8} {row['range']:5} {row['load']:16} {'-':>6} {'-':>16} {'-':>10} "
                         f"{'failed':15} {row['run_s']:6.1f}")
            continue
        if row["decay_ns"] != "":
            change = f"{row['decay_ns']:.3f} ns"
        else:
            change = f"grows {row['growth_per_ns']:.3f}/ns"
        frequency = "none" if row["frequency_ghz"] == "" else f"{row['frequency_ghz']:.3f}"
        lines.append(f"{row['corner']:8} {row['range']:5} {row['load']:16} {frequency:>6} "
                     f"{change:>16} {row['last_first']:10.3g} {row['verdict']:15} {row['run_s']:6.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Kicked transient of Dewal in its package, ringing at RFOUT")
    parser.add_argument("--corner", action="append", default=[],
                        help=f"corner name from the limits file, {' and '.join(CORNERS)} by default")
    parser.add_argument("--core", type=Path, default=package_sweep.CORE, help="extracted dewal_core netlist")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for decks, runs and the table")
    args = parser.parse_args()

    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SimulationError(f"--jobs must lie between 1 and {MAX_JOBS}")
        args.core = args.core.resolve()
        args.ip = args.ip.resolve()
        args.out = args.out.resolve()
        check_extracted_core(args.core)
        corners = read_corners(package_sweep.LIMITS)
        args.corner = package_sweep.chosen_corners(args.corner, corners)
        osdi, models = kit_paths()
        folders, digest = prepare(args, corners, osdi, models)

        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_case, folder) for folder in folders]
        wall = time.monotonic() - started

        rows, failures = [], []
        for (name, band, load), future in zip(cases(args.corner), futures):
            result, seconds, problem = future.result()
            if problem:
                failures.append(f"{name}, {band} range, {LOADS[load][0]}: {problem}")
            rows.append(row_of(name, band, load, result, seconds))

        text = table(rows)
        print(f"kicked transient in the package, extracted core {args.core} (macro files {digest}), "
              f"{KICK_A * 1e3:g} mA for {KICK_WIDTH_S * 1e12:g} ps into RFOUT, {STOP_S * 1e9:g} ns")
        print(text)
        print(f"{len(folders)} runs in {wall:.0f} s with {args.jobs} job(s)")
        args.out.mkdir(parents=True, exist_ok=True)
        write_csv(args.out / "package_kick.csv", CSV_COLUMNS, rows)
        (args.out / "package_kick.txt").write_text(text + "\n")
        print(f"table written to {args.out / 'package_kick.csv'} and {args.out / 'package_kick.txt'}")
        for failure in failures:
            print(f"package_kick: {failure}", file=sys.stderr)
        if failures or not every_case_decays(rows):
            failing = sum(row["verdict"] != "decays" for row in rows)
            print(f"package_kick: {failing} of {len(rows)} cases do not decay", file=sys.stderr)
            return 1
    except (SimulationError, OSError) as error:
        print(f"package_kick: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
