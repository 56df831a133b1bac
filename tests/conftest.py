import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dewal.noise import BOLTZMANN, T0

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# TOOLS
@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice").is_dir():
        pytest.fail(f"PDK_ROOT={root} holds no ihp-sg13g2 ngspice models")
    return Path(root)


@pytest.fixture
def run_deck(ngspice, tmp_path):
    """Run a deck from tests/cases in tmp_path and return the folder, failing on any missing output."""

    def run(deck, outputs, osdi=()):
        init = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
        (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
        result = subprocess.run(
            [ngspice, "-b", str(CASES / deck)],
            cwd=tmp_path, capture_output=True, text=True, timeout=120)
        log = result.stdout[-3000:] + result.stderr[-3000:]
        assert result.returncode == 0, f"ngspice exited with {result.returncode} on {deck}\n{log}"
        for name in outputs:
            assert (tmp_path / name).is_file(), f"{deck} did not write {name}\n{log}"
        return tmp_path

    return run


# FIGURE SCRIPTS
def run_script(module, folder=None, argument=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", module] + ([str(argument)] if argument is not None else [])
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"line '{line}' is not 'name = number'"
        figures[name] = float(value)
    return figures


# GENERATED INPUTS
def write_touchstone(path, frequency, s):
    """Write S-parameters as ngspice's wrs2p does, with more digits."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for point, matrix in zip(frequency, s):
        values = [point]
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            values += [matrix[row, column].real, matrix[row, column].imag]
        lines.append(" " + "  ".join(f"{value: .12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def write_noise(path, frequency, density):
    """Write a spectrum as ngspice's 'wrdata FILE inoise_spectrum' does."""
    lines = [f" {point:.10e}  {value:.10e} " for point, value in zip(frequency, density)]
    Path(path).write_text("\n".join(lines) + "\n")


def grid(start_ghz, stop_ghz, step_ghz=0.05):
    count = int(round((stop_ghz - start_ghz) / step_ghz)) + 1
    return np.linspace(start_ghz, stop_ghz, count) * 1e9


def unilateral(frequency, s21_db, s11_db, s22_db):
    """S12 = 0, so Mu = 1/|S22| and Mu' = 1/|S11| exactly."""
    ghz = frequency / 1e9
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db(ghz) / 20) * np.exp(-2j * np.pi * frequency * 50e-12)
    s[:, 0, 0] = -(10 ** (s11_db(ghz) / 20))
    s[:, 1, 1] = 10 ** (s22_db(ghz) / 20) * np.exp(-1j * np.pi / 4)
    return s


def density_for(figure_db):
    """Input-referred noise of a 50 ohm source at 290 K that gives figure_db."""
    return np.sqrt(10 ** (np.asarray(figure_db) / 10) * 4 * BOLTZMANN * T0 * 50)


# GENERATED 2.4 GHZ BAND
# Each curve is linear in dB across 2.4 to 2.4835 GHz and flat beyond its knees, so a worst case
# at the band's upper edge, which lies between two points, is interpolated exactly. Above the band
# the high range's S21 falls and its S11 rises further, which only the wide sweeps see.
def ramp(f, start, stop):
    return np.clip(f, start, stop) - start


def band_high(dip_ghz=None):
    def s22(f):
        extra = 0 if dip_ghz is None else 8 * np.exp(-(((f - dip_ghz) / 0.002) ** 2))
        return -12 + 30 * ramp(-f, -2.44, -2.4) + extra

    return (lambda f: 13 - 10 * ramp(f, 2.4, 2.6), lambda f: -11 + 20 * ramp(f, 2.4, 2.6), s22)


def band_low():
    return (lambda f: 3 - 5 * ramp(f, 2.4, 2.6), lambda f: -19.165 - 10 * ramp(f, 2.4, 2.4835),
            lambda f: -9 + 0 * f)


def write_band_sweeps(folder, high=None, low=None, swapped=False, fine_step_ghz=0.005, fine_stop_ghz=2.485):
    high, low = high or band_high(), low or band_low()
    if swapped:
        high, low = low, high
    for name, functions in (("hi", high), ("lo", low)):
        for sweep, frequency in (("wide", grid(0.1, 20.0)), ("fine", grid(2.4, fine_stop_ghz, fine_step_ghz))):
            write_touchstone(folder / f"band_{sweep}_{name}.s2p", frequency, unilateral(frequency, *functions))


BAND_HIGH = {"s21_min": 12.165, "s21_spot": 12.6, "s11_max": -9.33, "s22_max": -10.8, "mu_min": 10 ** (10.8 / 20)}
BAND_LOW = {"s21_min": 2.5825, "s21_spot": 2.8, "s11_max": -19.165, "s22_max": -9.0, "mu_min": 10 ** (9 / 20)}
