#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dewal.simulate import (  # noqa: E402
    SimulationError,
    kit_paths,
    read_wrdata,
    run_ngspice,
    write_csv,
    write_spiceinit,
)

# SWEEP SETTINGS
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.2, 0.26, 0.5, 1.0)
FINGER_WIDTH_UM = 5.0
VDS = 0.6  # magnitude, for both types
VGS_STOP = 1.2
VGS_STEP = 0.005

# The tables use rfmode=0. The rfmode=1 model gives the same currents and the same
# gate capacitance in an AC run, but its operating-point capacitances leave part of
# that out, so fT read from them comes out about 40% high.
COLUMNS = (
    "vgs_v",
    "id_ua_per_um",
    "gm_id_per_v",
    "ft_ghz",
    "gds_id_per_v",
    "gm_gds",
    "cgg_ff_per_um",
    "vdsat_v",
    "vth_v",
)
OP_VARIABLES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth")


def table_name(device, length):
    return f"{device}_l{length:g}.csv"


def instance(device, index):
    return f"n.xm{index}.n{DEVICES[device]}"


def saved_variables(device):
    return [f"@{instance(device, index)}[{name}]"
            for index in range(len(LENGTHS_UM)) for name in OP_VARIABLES]


def write_deck(folder, device, models):
    # PMOS runs with source and bulk at ground and gate and drain below it, so
    # one positive sweep of Vgate gives |Vgs| for both types.
    sign = "" if device == "nmos" else "-"
    lines = [
        f"gm/ID sweep of {DEVICES[device]} at tt, Vds = {sign}{VDS} V",
        f".lib {models} mos_tt",
        ".temp 27",
        "Vgate gate 0 0" if device == "nmos" else "Vgate 0 gate 0",
        f"Vdrain drain 0 {VDS}" if device == "nmos" else f"Vdrain 0 drain {VDS}",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(
            f"XM{index} drain gate 0 0 {DEVICES[device]} "
            f"w={FINGER_WIDTH_UM:g}u l={length:g}u ng=1 rfmode=0"
        )

    saves = ["v(gate)", *saved_variables(device)]
    lines.append(".save " + " ".join(saves))

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vgate 0 {VGS_STOP} {VGS_STEP}",
        f"wrdata {device}.dat " + " ".join(saves[1:]),
        ".endc",
        ".end",
    ]
    deck = folder / f"{device}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def table_rows(device, index, sweep):
    width = FINGER_WIDTH_UM
    prefix = f"@{instance(device, index)}"
    rows = []
    for point in range(sweep["v-sweep"].size):
        op = {name: abs(float(sweep[f"{prefix}[{name}]"][point])) for name in OP_VARIABLES}
        if op["ids"] <= 0:
            continue
        cgg = op["cgg"] + op["cgsol"] + op["cgdol"]  # cgg alone leaves out overlap
        rows.append(
            {
                "vgs_v": abs(float(sweep["v-sweep"][point])),
                "id_ua_per_um": op["ids"] / width * 1e6,
                "gm_id_per_v": op["gm"] / op["ids"],
                "ft_ghz": op["gm"] / (2 * math.pi * cgg) / 1e9,
                "gds_id_per_v": op["gds"] / op["ids"],
                "gm_gds": op["gm"] / op["gds"],
                "cgg_ff_per_um": cgg / width * 1e15,
                "vdsat_v": op["vdss"],
                "vth_v": op["vth"],
            }
        )
    return rows


def check_rows(name, rows):
    expected = round(VGS_STOP / VGS_STEP) + 1
    if len(rows) != expected:
        raise SimulationError(f"{name}: {len(rows)} points, expected {expected}")
    for row in rows:
        if not all(math.isfinite(value) for value in row.values()):
            raise SimulationError(f"{name}: non-finite entry at Vgs = {row['vgs_v']}")
    currents = [row["id_ua_per_um"] for row in rows]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise SimulationError(f"{name}: drain current does not rise with Vgs")


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi, models = kit_paths()
    write_spiceinit(folder, osdi)

    written = []
    for device in DEVICES:
        deck = write_deck(folder, device, models / "cornerMOSlv.lib")
        data = f"{device}.dat"
        run_ngspice(folder, deck.name, records=[data])
        sweep = read_wrdata(folder / data, ["v-sweep", *saved_variables(device)])

        for index, length in enumerate(LENGTHS_UM):
            name = table_name(device, length)
            rows = table_rows(device, index, sweep)
            check_rows(name, rows)
            write_csv(folder / name, COLUMNS, rows)
            written.append(folder / name)
    return written


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gmid")
    try:
        written = build(folder)
    except (SimulationError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
