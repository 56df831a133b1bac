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
LEADS_NH = tuple(round(0.05 * step, 2) for step in range(11))  # 0 to 0.5 nH
COUPLINGS = tuple(round(0.1 * step, 1) for step in range(-5, 6))  # -0.5 to 0.5
COUPLING_LEAD_NH = 0.3
CORNERS = ("ff_cold", "ss_hot")
MAX_JOBS = 2
MAX_PLOT_BYTES = 100_000

DECK = ROOT / "benches" / "package.sp"
CONFIG = ROOT / "signoff" / "dewal.toml"
LIMITS = ROOT / "signoff" / "dewal.limits.toml"
CORE = ROOT / "build" / "signoff" / "dewal" / "netlists" / "dewal_core.spice"
RECORDS = tuple(f"{kind}_{name}.{suffix}" for name in package_figures.RANGES
                for kind, suffix in (("wide", "s2p"), ("fine", "s2p"), ("noise", "txt")))
RECORDS += ("band_wide_hi.s2p", "band_fine_hi.s2p", "band_noise_hi.txt", "band_wide_lo.s2p", "band_fine_lo.s2p")
FIGURES = ("pkg_s21_hi_min_db", "pkg_s11_hi_max_db", "pkg_s11_lo_max_db", "pkg_nf_hi_max_db", "pkg_drop_4g_db",
           "pkg_mu_hi_min", "pkg_mu_lo_min", "pkg_s21_hi_max_db", "pkg_s21_lo_min_db", "pkg_nf_lo_max_db",
           "pkg_mu_hi_min_ghz", "pkg_mu_lo_min_ghz", "pkg_band_s21_hi_min_db", "pkg_band_s11_hi_max_db",
           "pkg_band_s11_lo_max_db", "pkg_band_drop_2g44_db", "pkg_band_mu_hi_min", "pkg_band_mu_lo_min",
           "pkg_band_s22_hi_max_db", "pkg_band_nf_hi_max_db")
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
    if len({point["corner"] for point in points}) > 1:
        raise SimulationError("points of more than one corner")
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


def holding_leads(points, limits):
    """The largest holding lead of each corner, in the order the corners first appear."""
    corners = dict.fromkeys(point["corner"] for point in points)
    return {corner: largest_holding_lead([point for point in points if point["corner"] == corner], limits)
            for corner in corners}


def read_sweep(path, corner):
    points = read_csv(path, CSV_COLUMNS, text=("corner",))
    others = sorted({point["corner"] for point in points} - {corner})
    if others:
        raise SimulationError(f"{path} holds points of {', '.join(others)}, expected {corner} alone")
    return points


# DECKS
def package_deck(template, title, corner, models, snapshot, files):
    """The package bench's body at one corner under a new title, including the snapshot's macro files."""
    body = template.partition("\n")[2]
    included = INCLUDE.findall(body)
    if sorted(included) != sorted(files):
        raise SimulationError(f"{DECK} includes {included}, the snapshot holds {files}")
    body = INCLUDE.sub(lambda match: f".include {snapshot / match.group(1)}", body)
    header = [f"* {title}", *corner_libraries(models, corner), f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}", f".options seed=1 {spice_options()}"]
    return "\n".join(header) + "\n" + body


def point_deck(template, name, corner, models, snapshot, files, lead_nh, k):
    """The package bench's deck at one corner, lead and coupling, with the snapshot's macro files."""
    title = template.partition("\n")[0].lstrip("* ")
    title = f"{title}, corner {name}, ground lead {lead_nh:g} nH, k = {k:g} to Ls, extracted core"
    body = package_deck(template, title, corner, models, snapshot, files)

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
    return body


def chosen_corners(requested, corners):
    """The corners asked for, CORNERS when none is, each once and each in the limits file."""
    names = list(requested) or list(CORNERS)
    if len(set(names)) != len(names):
        raise SimulationError("a corner is given twice")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SimulationError(f"unknown corner {', '.join(unknown)}, the limits file has {', '.join(corners)}")
    return names


def spice_options(path=CONFIG):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


# SWEEP
def sweep_points():
    points = [(lead, 0.0) for lead in LEADS_NH]
    points += [(COUPLING_LEAD_NH, k) for k in COUPLINGS if k]
    return points


def run_point(folder):
    run_ngspice(folder, "package.sp", records=RECORDS)
    try:
        return package_figures.measure(folder)
    except InputError as error:
        raise SimulationError(str(error)) from error


def sweep(args, name, corner, osdi, models):
    base = args.out / name
    files, digest = snapshot_macro(base / "ip", args.ip, args.core)
    template = DECK.read_text()
    folders = []
    for lead, k in sweep_points():
        folder = base / f"lead_{lead:.2f}_k_{k:+.1f}"
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder, osdi)
        deck = point_deck(template, name, corner, models, base / "ip", files, lead, k)
        (folder / "package.sp").write_text(deck)
        folders.append((lead, k, folder))

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_point, [folder for _, _, folder in folders]))
    wall = time.monotonic() - started
    points = [{"lead_nh": lead, "k": k, **figures, "corner": name}
              for (lead, k, _), figures in zip(folders, results)]
    return points, wall, digest


# REPORT
def report(points, limits, name, args, wall, digest):
    print(f"package sweep at {name}, extracted core {args.core} (macro files {digest}), "
          f"{len(points)} runs in {wall:.0f} s with {args.jobs} job(s)")
    header = (f"  {'lead nH':>7} {'k':>4} {'S21 min':>8} {'S11 hi':>7} {'S11 lo':>7} {'NF hi':>6} {'step':>6} "
              f"{'Mu hi':>7} {'Mu lo':>7} | 2.4 GHz band {'S21 min':>8} {'S11 hi':>7} {'S11 lo':>7} {'NF hi':>6} "
              f"{'step':>6} {'Mu hi':>7} {'Mu lo':>7}  missed rows")
    for title, chosen in (("ground lead at k = 0", [point for point in points if point["k"] == 0]),
                          (f"coupling to the Ls coil at {COUPLING_LEAD_NH:g} nH",
                           sorted((point for point in points if point["lead_nh"] == COUPLING_LEAD_NH),
                                  key=lambda point: point["k"]))):
        print(f" {title}")
        print(header)
        for point in chosen:
            missed = missed_rows(point, limits)
            print(f"  {point['lead_nh']:7.2f} {point['k']:4.1f} {point['pkg_s21_hi_min_db']:8.2f} "
                  f"{point['pkg_s11_hi_max_db']:7.2f} {point['pkg_s11_lo_max_db']:7.2f} "
                  f"{point['pkg_nf_hi_max_db']:6.2f} {point['pkg_drop_4g_db']:6.2f} "
                  f"{point['pkg_mu_hi_min']:7.3f} {point['pkg_mu_lo_min']:7.3f} | {'':12} "
                  f"{point['pkg_band_s21_hi_min_db']:8.2f} {point['pkg_band_s11_hi_max_db']:7.2f} "
                  f"{point['pkg_band_s11_lo_max_db']:7.2f} {point['pkg_band_nf_hi_max_db']:6.2f} "
                  f"{point['pkg_band_drop_2g44_db']:6.2f} {point['pkg_band_mu_hi_min']:7.3f} "
                  f"{point['pkg_band_mu_lo_min']:7.3f}  {', '.join(missed) or 'none'}")


def holding_text(largest):
    if largest is None:
        return f"none, the rows fail at {min(LEADS_NH):g} nH"
    return f"{largest:g} nH"


def summary(points, limits):
    print("largest ground lead up to which every package row holds:")
    for corner, largest in holding_leads(points, limits).items():
        print(f"  {corner}: {holding_text(largest)}")


# PLOT
def commit():
    run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown commit"


def plot(points, limits, args):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bounds = {figure: (low, high) for _, figure, low, high in limits}
    decibels = (("pkg_s21_hi_min_db", "S21 lowest, high range", "tab:blue"),
                ("pkg_s11_hi_max_db", "S11 highest, high range", "tab:red"),
                ("pkg_s11_lo_max_db", "S11 highest, low range", "tab:orange"),
                ("pkg_drop_4g_db", "step at 4 GHz", "tab:brown"))
    stability = (("pkg_mu_hi_min", "Mu lowest, high range", "tab:green"),
                 ("pkg_mu_lo_min", "Mu lowest, low range", "tab:purple"))
    dashed = {"color": "grey", "linestyle": "--", "linewidth": 0.8}
    holding = holding_leads(points, limits)

    figure, axes = plt.subplots(2, len(holding), figsize=(4.0 * len(holding) + 1.0, 5.5), dpi=100,
                                sharex=True, sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": [3, 2]})
    for column, (corner, largest) in enumerate(holding.items()):
        upper, lower = axes[0][column], axes[1][column]
        leads = sorted((point for point in points if point["corner"] == corner and point["k"] == 0),
                       key=lambda point: point["lead_nh"])
        lead = [point["lead_nh"] for point in leads]
        for panel, curves in ((upper, decibels), (lower, stability)):
            for name, label, color in curves:
                panel.plot(lead, [point[name] for point in leads], marker="o", markersize=3, color=color,
                           label=label)
            for bound in {bound for name, _, _ in curves for bound in bounds[name] if bound is not None}:
                panel.axhline(bound, **dashed)
            if largest is not None:
                panel.axvline(largest, color="black", linestyle=":", linewidth=1.0)
            panel.grid(True, linewidth=0.4)
        upper.set_title(f"{corner}, every row holds up to {holding_text(largest)}", fontsize=9)
        lower.set_xlabel("ground lead of each pin but VSS_RF (nH)")

    axes[0][0].set_ylabel("dB, 3.1 to 5 GHz")
    axes[1][0].set_ylabel("Mu, 0.1 to 20 GHz")
    axes[0][0].legend(fontsize=7)
    axes[1][0].plot([], [], **dashed, label="row limits")
    axes[1][0].legend(fontsize=7)
    figure.suptitle(f"Dewal in the package, VDD 1 nH, extracted core, commit {commit()}", fontsize=9)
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
    parser.add_argument("--corner", action="append", default=[],
                        help=f"corner name from the limits file, {' and '.join(CORNERS)} by default")
    parser.add_argument("--core", type=Path, default=CORE, help="extracted dewal_core netlist")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip", help="folder with the macro's SPICE files")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "package_sweep", help="folder for runs and CSVs")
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
        names = chosen_corners(args.corner, corners)
        limits = package_limits()
        osdi, models = kit_paths()

        # corners one after the other
        points = []
        for name in names:
            corner_points, wall, digest = sweep(args, name, corners[name], osdi, models)
            path = args.out / f"{name}.csv"
            write_csv(path, CSV_COLUMNS, corner_points)
            corner_points = read_sweep(path, name)
            report(corner_points, limits, name, args, wall, digest)
            print(f"figures written to {path}")
            points += corner_points
        summary(points, limits)
        plot(points, limits, args)
    except (SimulationError, OSError) as error:
        print(f"package_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
