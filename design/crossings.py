#!/usr/bin/env python3
"""Runs the short benches at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["sp", "noise", "startup"]

# CROSSINGS
# Supply and temperature against process move a locked corner; passives against transistors use
# the corners of design/crossings.toml.
SUPPLY_TEMPERATURE = [
    ("slow, cold, 1.32 V", "signoff/dewal.toml", "ss_cold", ["vdd=1.32"]),
    ("slow, hot, 1.32 V", "signoff/dewal.toml", "ss_hot", ["vdd=1.32"]),
    ("fast, hot, 1.08 V", "signoff/dewal.toml", "ff_cold", ["vdd=1.08", "temp=105"]),
    ("fast, hot, 1.32 V", "signoff/dewal.toml", "ff_cold", ["temp=105"]),
]
PASSIVES = [
    ("slow MOS, low-value passives, -40 C, 1.08 V", "design/crossings.toml", "ss_lowrc_cold", []),
    ("slow MOS, low-value passives, 105 C, 1.08 V", "design/crossings.toml", "ss_lowrc_hot", []),
    ("fast MOS, high-value passives, -40 C, 1.32 V", "design/crossings.toml", "ff_highrc_cold", []),
    ("fast MOS, high-value passives, 105 C, 1.08 V", "design/crossings.toml", "ff_highrc_hot", []),
]
COLUMNS = [
    ("S21 high, lowest (dB)", "{s21_hi_min_db:.2f}"),
    ("S11 high / low (dB)", "{s11_hi_max_db:.1f} / {s11_lo_max_db:.1f}"),
    ("step at 4 GHz (dB)", "{drop_4g_db:.2f}"),
    ("Mu lowest", "{mu:.3f}"),
    ("NF high (dB)", "{nf_hi_max_db:.2f}"),
    ("settle (us)", "{settle_us:.3f}"),
    ("idd (mA)", "{idd_ma:.1f}"),
]
# The locked rows that these benches print, as (figure, lower, upper).
ROWS = {"s21_hi_min_db": (9.0, None), "s11_hi_max_db": (None, -8.0), "s11_lo_max_db": (None, -8.0),
        "drop_4g_db": (8.0, 12.0), "mu": (1.0, None), "nf_hi_max_db": (None, 4.5), "settle_us": (None, 1.0),
        "id1_final_ma": (1.0, None)}


def run(config, corner, at):
    """Every figure the benches print at one crossing, from one signoff sim."""
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(rf"({'|'.join(BENCHES)}) {corner}\b[^:]*: (.*)", line)
        if found:
            figures.update({key: float(value) for key, value in re.findall(r"(\w+)=([-+\d.e]+)", found[2])})
    # signoff sim exits 1 when a row misses, even one bounded at tt only, so a finished run is
    # told by its closing line and the figures it printed.
    missing = [name for name in ("s21_hi_min_db", "nf_hi_max_db", "settle_us") if name not in figures]
    if missing or "Not a sign-off." not in done.stdout:
        raise SystemExit(f"crossings: {' '.join(command)} failed (exit {done.returncode}, missing {missing})\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    figures["mu"] = min(figures["mu_hi_min"], figures["mu_lo_min"])
    return figures


def missed(figures):
    names = []
    for name, (low, high) in ROWS.items():
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            names.append(name)
    return names


def table(results):
    lines = ["| crossing | " + " | ".join(title for title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for name, figures in results:
        lines.append(f"| {name} | " + " | ".join(form.format(**figures) for _, form in COLUMNS) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    arguments = parser.parse_args()

    first, second = ([(name, run(config, corner, at)) for name, config, corner, at in group]
                     for group in (SUPPLY_TEMPERATURE, PASSIVES))
    misses = [f"{name}: {', '.join(missed(figures))}" for name, figures in first + second if missed(figures)]

    text = f"""# Crossings

This page is written by `make crossings` (design/crossings.py) and is remade whenever that runs.
The four locked corners pair slow with cold or hot at 1.08 V and fast with cold at 1.32 V. The sp,
noise and startup benches ran once more, outside CI, where the specification's ranges cross the other
way. Every figure below is from the extracted core (capacitance only) inside the macro's coils and
pads, simulated through `signoff sim` with no mismatch.

{"No row missed at any crossing." if not misses else "Rows missed: " + "; ".join(misses) + "."}
The function bench was not run at these crossings.

## Supply and temperature against process

These move a locked corner's supply or temperature, for example
`signoff sim signoff/dewal.toml sp noise startup --corner ff_cold --at vdd=1.08 --at temp=105 --samples 0`.

{table(first)}

The supply current is bounded at tt only.

## Passives against transistors

signoff sets the resistor and capacitor corners with the process corner, so these use the corners of
design/crossings.toml, where slow MOS meets low-value passives and fast MOS high-value ones, for example
`signoff sim design/crossings.toml sp noise startup --corner ss_lowrc_cold --samples 0`.

{table(second)}
"""
    Path(arguments.out).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
