import shutil

import numpy as np
import pytest

from conftest import (BAND_HIGH, BAND_LOW, CASES, density_for, grid, parse_figures, run_script, unilateral,
                      write_band_sweeps, write_noise, write_touchstone)

NAMES = {
    "pkg_s21_hi_min_db", "pkg_s11_hi_max_db", "pkg_s11_lo_max_db", "pkg_nf_hi_max_db", "pkg_drop_4g_db",
    "pkg_mu_hi_min", "pkg_mu_lo_min", "pkg_s21_hi_max_db", "pkg_s21_lo_min_db", "pkg_nf_lo_max_db",
    "pkg_mu_hi_min_ghz", "pkg_mu_lo_min_ghz", "pkg_band_s21_hi_min_db", "pkg_band_s11_hi_max_db",
    "pkg_band_s11_lo_max_db", "pkg_band_drop_2g44_db", "pkg_band_mu_hi_min", "pkg_band_mu_lo_min",
    "pkg_band_s22_hi_max_db", "pkg_band_nf_hi_max_db",
}
RESONANCE_GHZ = 4.525  # on the fine grid, halfway between two wide points
RESONANCE_WIDTH_GHZ = 0.003


def peak(f, at, width):
    return np.exp(-(((f - at) / width) ** 2))


# GENERATED RANGES
# Without extras every worst case sits on a point of both grids: S21 lowest and S11 highest
# at a band edge, S21 at 4 GHz, Mu lowest at 20 GHz. The lead resonance is a notch in S21
# and a peak in S22 that only the fine grid sees, and the dip at 12 GHz lies outside it.
def high_range(resonance=False, dip=False):
    def s21(f):
        return 14 - 0.3 * (f - 4) ** 2 - (6 * peak(f, RESONANCE_GHZ, RESONANCE_WIDTH_GHZ) if resonance else 0)

    def s22(f):
        extra = 0
        if resonance:
            extra = extra + 7.5 * peak(f, RESONANCE_GHZ, RESONANCE_WIDTH_GHZ)
        if dip:
            extra = extra + 8 * peak(f, 12, 0.3)
        return -11 + 0.25 * (f - 4) + extra

    return {"s21": s21, "s11": lambda f: -15 - 2 * (f - 4), "s22": s22, "nf": lambda f: 2.5 + (f - 4)}


def low_range():
    return {"s21": lambda f: 4 - 0.1 * (f - 4) ** 2, "s11": lambda f: -10 - (f - 4),
            "s22": lambda f: -9 + 0.1 * (f - 4), "nf": lambda f: 6 - 0.5 * (f - 4)}


def write_range(folder, name, functions, fine_step_ghz=0.005):
    for sweep, frequency in (("wide", grid(0.1, 20.0)), ("fine", grid(3.1, 5.0, fine_step_ghz))):
        s = unilateral(frequency, functions["s21"], functions["s11"], functions["s22"])
        write_touchstone(folder / f"{sweep}_{name}.s2p", frequency, s)
    frequency = grid(3.1, 5.0)
    write_noise(folder / f"noise_{name}.txt", frequency, density_for(functions["nf"](frequency / 1e9)))


def write_band_noise(folder, step_ghz=0.005):
    # 2.2 dB at 2.4 GHz falling to 2.0 dB at 2.44 GHz, flat above
    frequency = grid(2.4, 2.485, step_ghz)
    figure_db = 2.0 + 5 * (np.clip(2.44 - frequency / 1e9, 0, None))
    write_noise(folder / "band_noise_hi.txt", frequency, density_for(figure_db))


def write_folder(folder, high, low, swapped=False, fine_step_ghz=0.005, band_swapped=False):
    if swapped:
        high, low = low, high
    write_range(folder, "hi", high, fine_step_ghz)
    write_range(folder, "lo", low, fine_step_ghz)
    write_band_sweeps(folder, swapped=band_swapped)
    write_band_noise(folder)


def figures_of(folder):
    result = run_script("dewal.package_figures", folder=folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == NAMES
    return figures


def check(figures, answers):
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, rel=2e-5, abs=2e-5), name


HIGH = {"s21_min": 13.7, "s21_max": 14.0, "s11_max": -13.2, "nf_max": 3.5, "mu_min": 10 ** (7 / 20)}
LOW = {"s21_min": 3.9, "s21_max": 4.0, "s11_max": -9.1, "nf_max": 6.45, "mu_min": 10 ** (7.4 / 20)}


# KNOWN ANSWERS IN BOTH ORDERS
@pytest.mark.parametrize("swapped", [False, True])
def test_figures_follow_their_ranges(tmp_path, swapped):
    write_folder(tmp_path, high_range(), low_range(), swapped)
    high, low = (LOW, HIGH) if swapped else (HIGH, LOW)
    check(figures_of(tmp_path), {
        "pkg_s21_hi_min_db": high["s21_min"], "pkg_s11_hi_max_db": high["s11_max"],
        "pkg_s11_lo_max_db": low["s11_max"], "pkg_nf_hi_max_db": high["nf_max"],
        "pkg_drop_4g_db": high["s21_max"] - low["s21_max"],
        "pkg_mu_hi_min": high["mu_min"], "pkg_mu_lo_min": low["mu_min"],
        "pkg_s21_hi_max_db": high["s21_max"], "pkg_s21_lo_min_db": low["s21_min"],
        "pkg_nf_lo_max_db": low["nf_max"], "pkg_mu_hi_min_ghz": 20.0, "pkg_mu_lo_min_ghz": 20.0,
    })


@pytest.mark.parametrize("swapped", [False, True])
def test_band_figures_follow_their_ranges(tmp_path, swapped):
    write_folder(tmp_path, high_range(), low_range(), band_swapped=swapped)
    high, low = (BAND_LOW, BAND_HIGH) if swapped else (BAND_HIGH, BAND_LOW)
    check(figures_of(tmp_path), {
        "pkg_band_s21_hi_min_db": high["s21_min"], "pkg_band_s11_hi_max_db": high["s11_max"],
        "pkg_band_s11_lo_max_db": low["s11_max"], "pkg_band_drop_2g44_db": high["s21_spot"] - low["s21_spot"],
        "pkg_band_mu_hi_min": high["mu_min"], "pkg_band_mu_lo_min": low["mu_min"],
        "pkg_band_s22_hi_max_db": high["s22_max"], "pkg_band_nf_hi_max_db": 2.2,
        "pkg_s21_hi_min_db": HIGH["s21_min"], "pkg_mu_hi_min": HIGH["mu_min"],
    })


# WHICH SWEEP SEES IT
def test_resonance_between_wide_points_is_found_in_the_fine_sweep(tmp_path):
    write_folder(tmp_path, high_range(resonance=True), low_range())
    f = RESONANCE_GHZ
    check(figures_of(tmp_path), {
        "pkg_s21_hi_min_db": 14 - 0.3 * (f - 4) ** 2 - 6,
        "pkg_mu_hi_min": 10 ** ((11 - 0.25 * (f - 4) - 7.5) / 20),
        "pkg_mu_hi_min_ghz": f,
        "pkg_drop_4g_db": 10.0,
        "pkg_mu_lo_min": LOW["mu_min"],
    })


def test_dip_outside_the_band_is_found_in_the_wide_sweep(tmp_path):
    write_folder(tmp_path, high_range(dip=True), low_range())
    check(figures_of(tmp_path), {
        "pkg_mu_hi_min": 10 ** ((11 - 0.25 * 8 - 8) / 20),
        "pkg_mu_hi_min_ghz": 12.0,
        "pkg_s21_hi_min_db": HIGH["s21_min"],
    })


def test_lower_of_both_dips_wins(tmp_path):
    write_folder(tmp_path, high_range(resonance=True, dip=True), low_range())
    figures = figures_of(tmp_path)
    assert figures["pkg_mu_hi_min"] == pytest.approx(10 ** (1 / 20), rel=2e-5)
    assert figures["pkg_mu_hi_min_ghz"] == pytest.approx(12.0)


# BAD INPUT
@pytest.mark.parametrize("name", ["wide_lo.s2p", "fine_hi.s2p", "noise_lo.txt", "band_wide_lo.s2p",
                                  "band_fine_hi.s2p", "band_noise_hi.txt"])
def test_missing_file_fails(tmp_path, name):
    write_folder(tmp_path, high_range(), low_range())
    (tmp_path / name).unlink()
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert f"{name}: no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_touchstone_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range())
    shutil.copy(CASES / "garbled.s2p", tmp_path / "wide_hi.s2p")
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "wide_hi.s2p: line 6" in result.stderr


def test_garbled_noise_file_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range())
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise_hi.txt")
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "noise_hi.txt: line 2" in result.stderr


def test_coarse_fine_sweep_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range(), fine_step_ghz=0.05)
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "fine_hi.s2p" in result.stderr
    assert "more than the 0.005 GHz allowed" in result.stderr


def test_fine_sweep_short_of_the_band_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range())
    frequency = grid(3.1, 4.9, 0.005)
    s = unilateral(frequency, *(low_range()[key] for key in ("s21", "s11", "s22")))
    write_touchstone(tmp_path / "fine_lo.s2p", frequency, s)
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "fine_lo.s2p" in result.stderr and "does not span the band 3.1 to 5 GHz" in result.stderr


def test_coarse_band_sweep_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range())
    write_band_sweeps(tmp_path, fine_step_ghz=0.01, fine_stop_ghz=2.49)
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_fine_hi.s2p" in result.stderr and "more than the 0.005 GHz allowed" in result.stderr


def test_coarse_band_noise_sweep_fails(tmp_path):
    write_folder(tmp_path, high_range(), low_range())
    write_band_noise(tmp_path, step_ghz=0.0085)
    result = run_script("dewal.package_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_noise_hi.txt" in result.stderr and "more than the 0.005 GHz allowed" in result.stderr
