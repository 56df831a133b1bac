#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal import package_figures  # noqa: E402
from dewal.errors import InputError  # noqa: E402
from dewal.simulate import (  # noqa: E402
    SimulationError,
    check_extracted_core,
    corner_libraries,
    kit_paths,
    read_corners,
    read_csv,
    run_ngspice,
    snapshot_macro,
    write_csv,
    write_spiceinit,
)

# SWEEP SETTINGS
LEADS_NH = tuple(round(0.05 * step, 2) for step in range(13))  # 0 to 0.6 nH
COUPLINGS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
MAX_JOBS = 2
MAX_PLOT_BYTES = 100_000

DECK = ROOT / "benches" / "package.sp"
CONFIG = ROOT / "signoff" / "dewal.toml"
LIMITS = ROOT / "signoff" / "dewal.limits.toml"
CORE = ROOT / "build" / "signoff" / "dewal" / "netlists" / "dewal_core.spice"
RECORDS = tuple(f"{kind}_{name}.{suffix}" for name in package_figures.RANGES
                for kind, suffix in (("wide", "s2p"), ("fine", "s2p"), ("noise", "txt")))
FIGURES = ("pkg_s21_hi_min_db", "pkg_s11_hi_max_db", "pkg_s11_lo_max_db", "pkg_nf_hi_max_db", "pkg_drop_4g_db",
           "pkg_mu_hi_min", "pkg_mu_lo_min", "pkg_s21_hi_max_db", "pkg_s21_lo_min_db", "pkg_nf_lo_max_db",
           "pkg_mu_hi_min_ghz", "pkg_mu_lo_min_ghz")
CSV_COLUMNS = ("lead_nh", "k", *FIGURES, "corner")

# The Ls coil stays inside the macro. ngspice 45 resolves a top-level K to an inductor by its
# flattened name, so the deck couples to the coil in place instead of moving it out of its
# snapshot of dewal.spice, and a name that does not resolve stops the run.
LS_COIL = "l.xdut.xls.lcoil"
NEIGHBOUR_LEAD = "lpkg_vss"
GROUND_LEAD = re.compile(r"^\.param ground_l=([0-9.]+)n ground_r=([0-9.]+)$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include ip/(\S+)$", re.MULTILINE)


# ROWS AND LIMITS
def package_limits(path=CONFIG):
    """Our package rows as (row, figure, min, max), from the [[spec]] entries on the package bench."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read rows from {path}: {error}") from error
    limits = []
    for entry in config.get("spec", []):
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench != "package":
            continue
        if figure not in FIGURES or ("min" not in entry and "max" not in entry):
            raise SimulationError(f"{path}: package row {entry.get('name')} has no known figure or no limit")
        limits.append((entry["name"], figure, entry.get("min"), entry.get("max")))
    if not limits:
        raise SimulationError(f"{path} has no rows on the package bench")
    return limits


def missed_rows(point, limits):
    return [row for row, figure, low, high in limits
            if (low is not None and point[figure] < low) or (high is not None and point[figure] > high)]


def largest_holding_lead(points, limits):
    """The largest lead at k = 0 up to which every swept lead holds every row, or None."""
    leads = sorted((point for point in points if point["k"] == 0), key=lambda point: point["lead_nh"])
    if not leads:
        raise SimulationError("no point at k = 0")
    values = [point["lead_nh"] for point in leads]
    if len(set(values)) != len(values):
        raise SimulationError("a lead appears twice at k = 0")
    largest = None
    for point in leads:
        if missed_rows(point, limits):
            break
        largest = point["lead_nh"]
    return largest


def read_sweep(path):
    return read_csv(path, CSV_COLUMNS, text=("corner",))


# DECKS
def point_deck(template, name, corner, models, snapshot, files, lead_nh, k):
    """The package bench's deck at one corner, lead and coupling, with the snapshot's macro files."""
    title, _, body = template.partition("\n")
    included = INCLUDE.findall(body)
    if sorted(included) != sorted(files):
        raise SimulationError(f"{DECK} includes {included}, the snapshot holds {files}")
    body = INCLUDE.sub(lambda match: f".include {snapshot / match.group(1)}", body)

    lead = GROUND_LEAD.findall(body)
    if len(lead) != 1:
        raise SimulationError(f"{DECK} needs one '.param ground_l=...n ground_r=...' line")
    nominal_nh, nominal_ohm = (float(value) for value in lead[0])
    resistance = nominal_ohm * lead_nh / nominal_nh
    body = GROUND_LEAD.sub(f".param ground_l={lead_nh:g}n ground_r={resistance:.6g}", body)

    if k:
        if f"\n{NEIGHBOUR_LEAD} " not in body.lower():
            raise SimulationError(f"{DECK} has no {NEIGHBOUR_LEAD} to couple to")
        # Both currents flow toward the paddle, so positive k aids as in parallel wires.
        body = body.replace("\n.control", f"\nKls {LS_COIL} {NEIGHBOUR_LEAD} {k:g}\n\n.control", 1)

    header = [f"{title}, corner {name}, ground lead {lead_nh:g} nH, k = {k:g} to Ls, extracted core",
              *corner_libraries(models, corner), f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
              f".options {spice_options()}"]
    return "\n".join(header) + "\n" + body


def spice_options(path=CONFIG):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


# SWEEP
def sweep_points():
    points = [(lead, 0.0) for lead in LEADS_NH]
    nominal = 0.3
    points += [(nominal, k) for k in COUPLINGS if k]
    return points


def run_point(folder):
    run_ngspice(folder, "package.sp", records=RECORDS)
    try:
        return package_figures.measure(folder)
    except InputError as error:
        raise SimulationError(str(error)) from error


def sweep(args, corner, osdi, models):
    base = args.out / args.corner
    files, digest = snapshot_macro(base / "ip", args.ip, args.core)
    template = DECK.read_text()
    folders = []
    for lead, k in sweep_points():
        folder = base / f"lead_{lead:.2f}_k_{k:.1f}"
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder, osdi)
        deck = point_deck(template, args.corner, corner, models, base / "ip", files, lead, k)
        (folder / "package.sp").write_text(deck)
        folders.append((lead, k, folder))

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_point, [folder for _, _, folder in folders]))
    wall = time.monotonic() - started
    points = [{"lead_nh": lead, "k": k, **figures, "corner": args.corner}
              for (lead, k, _), figures in zip(folders, results)]
    return points, wall, digest


# REPORT
def report(points, limits, args, wall, digest):
    print(f"package sweep at {args.corner}, extracted core {args.core} (macro files {digest}), "
          f"{len(points)} runs in {wall:.0f} s with {args.jobs} job(s)")
    header = (f"  {'lead nH':>7} {'k':>4} {'S21 min':>8} {'S11 hi':>7} {'S11 lo':>7} {'NF hi':>6} {'step':>6} "
              f"{'Mu hi':>7} {'Mu lo':>7}  missed rows")
    for title, chosen in (("ground lead at k = 0", [point for point in points if point["k"] == 0]),
                          ("coupling to the Ls coil at 0.3 nH", [point for point in points if point["lead_nh"] == 0.3])):
        print(f" {title}")
        print(header)
        for point in chosen:
            missed = missed_rows(point, limits)
            print(f"  {point['lead_nh']:7.2f} {point['k']:4.1f} {point['pkg_s21_hi_min_db']:8.2f} "
                  f"{point['pkg_s11_hi_max_db']:7.2f} {point['pkg_s11_lo_max_db']:7.2f} "
                  f"{point['pkg_nf_hi_max_db']:6.2f} {point['pkg_drop_4g_db']:6.2f} "
                  f"{point['pkg_mu_hi_min']:7.3f} {point['pkg_mu_lo_min']:7.3f}  {', '.join(missed) or 'none'}")
    largest = largest_holding_lead(points, limits)
    if largest is None:
        print(f"largest ground lead that holds every package row: none, the rows fail at {min(LEADS_NH):g} nH")
    else:
        print(f"largest ground lead that holds every package row: {largest:g} nH")


# PLOT
def commit():
    run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown commit"


def plot(points, limits, args):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    leads = sorted((point for point in points if point["k"] == 0), key=lambda point: point["lead_nh"])
    lead = [point["lead_nh"] for point in leads]
    bounds = {figure: (low, high) for _, figure, low, high in limits}

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name, label, color in (("pkg_s21_hi_min_db", "S21 lowest, high range", "tab:blue"),
                               ("pkg_s11_hi_max_db", "S11 highest, high range", "tab:red"),
                               ("pkg_s11_lo_max_db", "S11 highest, low range", "tab:orange")):
        upper.plot(lead, [point[name] for point in leads], marker="o", markersize=3, color=color, label=label)
    dashed = {"color": "grey", "linestyle": "--", "linewidth": 0.8}
    for bound in {bound for name in ("pkg_s21_hi_min_db", "pkg_s11_hi_max_db", "pkg_s11_lo_max_db")
                  for bound in bounds[name] if bound is not None}:
        upper.axhline(bound, **dashed)
    upper.set_ylabel("dB, 3.1 to 5 GHz")
    upper.legend(fontsize=7)

    for name, label, color in (("pkg_mu_hi_min", "Mu lowest, high range", "tab:green"),
                               ("pkg_mu_lo_min", "Mu lowest, low range", "tab:purple")):
        lower.plot(lead, [point[name] for point in leads], marker="o", markersize=3, color=color, label=label)
    lower.axhline(bounds["pkg_mu_hi_min"][0], **dashed, label="row limits")
    lower.set_ylabel("Mu, 0.1 to 20 GHz")
    lower.set_xlabel("ground lead of each pin but VSS_RF (nH), VDD 1 nH")
    lower.legend(fontsize=7)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4)
    upper.set_title(f"Dewal in the package at {args.corner}, extracted core, commit {commit()}", fontsize=9)
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot, dpi=100, metadata={"Software": "design/package_sweep.py (make package-sweep)"})
    plt.close(figure)
    size = args.plot.stat().st_size
    if size > MAX_PLOT_BYTES:
        raise SimulationError(f"{args.plot} is {size // 1024} kB, over {MAX_PLOT_BYTES // 1000} kB")
    print(f"plot written to {args.plot} ({size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Ground lead and Ls mutual sweeps of Dewal in its package")
    parser.add_argument("--corner", default="ss_hot", help="corner name from the limits file")
    parser.add_argument("--core", type=Path, default=CORE, help="extracted dewal_core netlist")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "package_sweep", help="folder for runs and CSV")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "datasheet-package.png", help="plot file")
    args = parser.parse_args()

    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SimulationError(f"--jobs must lie between 1 and {MAX_JOBS}")
        args.core = args.core.resolve()
        args.ip = args.ip.resolve()
        args.out = args.out.resolve()
        check_extracted_core(args.core)
        corners = read_corners(LIMITS)
        if args.corner not in corners:
            raise SimulationError(f"unknown corner {args.corner}, the limits file has {', '.join(corners)}")
        limits = package_limits()
        osdi, models = kit_paths()

        points, wall, digest = sweep(args, corners[args.corner], osdi, models)
        path = args.out / f"{args.corner}.csv"
        write_csv(path, CSV_COLUMNS, points)
        points = read_sweep(path)
        report(points, limits, args, wall, digest)
        print(f"figures written to {path}")
        plot(points, limits, args)
    except (SimulationError, OSError) as error:
        print(f"package_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
