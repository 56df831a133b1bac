import shutil

import numpy as np
import pytest

from conftest import (BAND_HIGH, BAND_LOW, CASES, band_high, grid, parse_figures, run_script, unilateral,
                      write_band_sweeps, write_touchstone)

NAMES = {
    "s21_hi_min_db", "s11_hi_max_db", "s11_lo_max_db", "drop_4g_db", "mu_hi_min", "mu_lo_min",
    "s21_lo_min_db", "s21_hi_max_db", "s22_hi_max_db", "s22_lo_max_db", "mup_hi_min", "mup_lo_min",
    "band_s21_hi_min_db", "band_s11_hi_max_db", "band_s11_lo_max_db", "band_drop_2g44_db", "band_mu_hi_min",
    "band_mu_lo_min", "band_s22_hi_max_db",
}


def write_pair(folder, swapped=False, step_ghz=0.05, stop_ghz=20.0):
    # Points fall on 3.1, 4 and 5 GHz, so every worst case sits on a point. Outside the band,
    # S21 peaks at 12 GHz above its in-band highest and falls below its in-band lowest.
    frequency = grid(0.1, stop_ghz, step_ghz)
    high = unilateral(frequency, lambda f: 14 - 0.3 * (f - 4) ** 2 + 20 * np.exp(-((f - 12) ** 2)),
                      lambda f: -15 - 2 * (f - 4),
                      lambda f: -11 + 0.25 * (f - 4))
    low = unilateral(frequency, lambda f: 4 - 0.1 * (f - 4) ** 2 + 8 * np.exp(-((f - 12) ** 2)),
                     lambda f: -10 - (f - 4),
                     lambda f: -9 + 0.1 * (f - 4))
    if swapped:
        high, low = low, high
    write_touchstone(folder / "sp_hi.s2p", frequency, high)
    write_touchstone(folder / "sp_lo.s2p", frequency, low)
    write_band_sweeps(folder)


HIGH = {"s21_min": 13.7, "s21_max": 14.0, "s11_max": -13.2, "s22_max": -10.75,
        "mu_min": 10 ** (7 / 20), "mup_min": 10 ** (7.2 / 20)}
LOW = {"s21_min": 3.9, "s21_max": 4.0, "s11_max": -9.1, "s22_max": -8.9,
       "mu_min": 10 ** (7.4 / 20), "mup_min": 10 ** (6.1 / 20)}


def expected(high, low):
    return {
        "s21_hi_min_db": high["s21_min"], "s11_hi_max_db": high["s11_max"],
        "s11_lo_max_db": low["s11_max"], "drop_4g_db": high["s21_max"] - low["s21_max"],
        "mu_hi_min": high["mu_min"], "mu_lo_min": low["mu_min"],
        "s21_lo_min_db": low["s21_min"], "s21_hi_max_db": high["s21_max"],
        "s22_hi_max_db": high["s22_max"], "s22_lo_max_db": low["s22_max"],
        "mup_hi_min": high["mup_min"], "mup_lo_min": low["mup_min"],
    }


# KNOWN ANSWERS IN BOTH ORDERS
@pytest.mark.parametrize("swapped", [False, True])
def test_figures_follow_their_ranges(tmp_path, swapped):
    write_pair(tmp_path, swapped)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == NAMES
    answers = expected(LOW, HIGH) if swapped else expected(HIGH, LOW)
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, rel=2e-5, abs=2e-5), name


# S22 IN EACH RANGE
# The worse range has a bump to -7.5 dB at 3.6 GHz and the better one its highest, -10.5 dB, at
# 3.1 GHz. Both rise far higher outside the band, at 12 and 1 GHz, which must not count.
def worse_s22(f):
    return -12 + 4.5 * np.exp(-(((f - 3.6) / 0.2) ** 2)) + 10 * np.exp(-(((f - 12) / 0.5) ** 2))


def better_s22(f):
    return -10.5 - 0.5 * (f - 3.1) + 9 * np.exp(-(((f - 1) / 0.3) ** 2))


@pytest.mark.parametrize("worse", ["hi", "lo"])
def test_s22_is_read_from_its_own_range(tmp_path, worse):
    frequency = grid(0.1, 20.0)
    for name in ("hi", "lo"):
        s22 = worse_s22 if name == worse else better_s22
        s = unilateral(frequency, lambda f: 10 - 0.2 * (f - 4) ** 2, lambda f: -12 + 0 * f, s22)
        write_touchstone(tmp_path / f"sp_{name}.s2p", frequency, s)
    write_band_sweeps(tmp_path)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    better = "lo" if worse == "hi" else "hi"
    assert figures[f"s22_{worse}_max_db"] == pytest.approx(-7.5, abs=2e-5)
    assert figures[f"s22_{better}_max_db"] == pytest.approx(-10.5, abs=2e-5)


def band_figures_of(folder):
    result = run_script("dewal.sp_figures", folder=folder)
    assert result.returncode == 0, result.stderr
    return parse_figures(result.stdout)


@pytest.mark.parametrize("swapped", [False, True])
def test_band_figures_follow_their_ranges(tmp_path, swapped):
    write_pair(tmp_path)
    write_band_sweeps(tmp_path, swapped=swapped)
    figures = band_figures_of(tmp_path)
    high, low = (BAND_LOW, BAND_HIGH) if swapped else (BAND_HIGH, BAND_LOW)
    answers = {
        "band_s21_hi_min_db": high["s21_min"], "band_s11_hi_max_db": high["s11_max"],
        "band_s11_lo_max_db": low["s11_max"], "band_drop_2g44_db": high["s21_spot"] - low["s21_spot"],
        "band_mu_hi_min": high["mu_min"], "band_mu_lo_min": low["mu_min"], "band_s22_hi_max_db": high["s22_max"],
    }
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, rel=2e-5, abs=2e-5), name
    # The main band's figures come from sp_hi.s2p and sp_lo.s2p alone
    assert figures["s21_hi_min_db"] == pytest.approx(HIGH["s21_min"], abs=2e-5)


def test_band_mu_dip_between_wide_points_is_found_in_the_fine_sweep(tmp_path):
    write_pair(tmp_path)
    write_band_sweeps(tmp_path, high=band_high(dip_ghz=2.465))
    figures = band_figures_of(tmp_path)
    assert figures["band_mu_hi_min"] == pytest.approx(10 ** (4 / 20), rel=2e-5)
    assert figures["band_s22_hi_max_db"] == pytest.approx(-4.0, abs=2e-5)


def test_band_mu_dip_outside_the_band_is_found_in_the_wide_sweep(tmp_path):
    write_pair(tmp_path)
    write_band_sweeps(tmp_path, high=band_high(dip_ghz=12.0))
    figures = band_figures_of(tmp_path)
    assert figures["band_mu_hi_min"] == pytest.approx(10 ** (4 / 20), rel=2e-5)
    assert figures["band_s22_hi_max_db"] == pytest.approx(BAND_HIGH["s22_max"], abs=2e-5)


def test_figures_print_six_digits(tmp_path):
    write_pair(tmp_path)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert "mu_hi_min = 2.23872\n" in result.stdout


def test_folder_argument_without_signoff_dir(tmp_path):
    write_pair(tmp_path)
    result = run_script("dewal.sp_figures", argument=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["drop_4g_db"] == pytest.approx(10.0, abs=2e-5)


# BAD INPUT
def test_no_folder_fails():
    result = run_script("dewal.sp_figures")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_file_fails(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "sp_lo.s2p").unlink()
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "sp_lo.s2p: no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_pair(tmp_path)
    shutil.copy(CASES / "garbled.s2p", tmp_path / "sp_hi.s2p")
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "sp_hi.s2p: line 6" in result.stderr


def test_short_sweep_fails(tmp_path):
    write_pair(tmp_path, stop_ghz=10.0)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "does not span the band 0.1 to 20 GHz" in result.stderr


def test_coarse_sweep_fails(tmp_path):
    write_pair(tmp_path, step_ghz=0.5)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "GHz apart, more than the 0.25 GHz allowed" in result.stderr


# BAD BAND INPUT
@pytest.mark.parametrize("name", ["band_wide_hi.s2p", "band_fine_lo.s2p"])
def test_missing_band_file_fails(tmp_path, name):
    write_pair(tmp_path)
    (tmp_path / name).unlink()
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert f"{name}: no such file" in result.stderr
    assert result.stdout == ""


def test_coarse_band_sweep_fails(tmp_path):
    # 10 MHz steps, which would still put 2.44 GHz on a point
    write_pair(tmp_path)
    write_band_sweeps(tmp_path, fine_step_ghz=0.01, fine_stop_ghz=2.49)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_fine_hi.s2p" in result.stderr and "more than the 0.005 GHz allowed" in result.stderr


def test_band_sweep_short_of_the_upper_edge_fails(tmp_path):
    write_pair(tmp_path)
    write_band_sweeps(tmp_path, fine_stop_ghz=2.48)
    result = run_script("dewal.sp_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_fine_hi.s2p" in result.stderr
    assert "does not span the band 2.4 to 2.4835 GHz" in result.stderr
