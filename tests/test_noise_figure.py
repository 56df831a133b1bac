import math
import shutil

import numpy as np
import pytest

from conftest import CASES, density_for, grid, parse_figures, run_script, write_noise
from dewal import InputError, noise_figure_db, read_noise_spectrum, read_two_port
from dewal.noise import BOLTZMANN

LOSS_DB = 20 * math.log10(2)


# MATCHED ATTENUATOR IN NGSPICE
def test_attenuator_noise_figure_is_its_loss(run_deck):
    folder = run_deck("attenuator_noise.sp", ["attenuator_noise.txt"])
    frequency, density = read_noise_spectrum(folder / "attenuator_noise.txt", 3.1e9, 5e9)
    assert len(frequency) == 39
    assert noise_figure_db(density) == pytest.approx(LOSS_DB, abs=0.01)


def test_hot_attenuator_with_source_at_290_k(run_deck):
    # A source left at 105 C would read 7.17 dB, and a pad at 290 K 6.02 dB.
    folder = run_deck("attenuator_noise_hot.sp", ["attenuator_noise_hot.txt"])
    _, density = read_noise_spectrum(folder / "attenuator_noise_hot.txt")
    expected = 10 * math.log10(1 + 3 * 378.15 / 290)
    assert noise_figure_db(density) == pytest.approx(expected, abs=0.005)


def test_port_sources_with_source_noise_in_series(run_deck):
    # The package bench's ports: noiseless port resistances, the source's noise added in series
    folder = run_deck("attenuator_ports_noise.sp", ["attenuator_ports_noise.txt", "attenuator_ports.s2p"])
    _, density = read_noise_spectrum(folder / "attenuator_ports_noise.txt", 3.1e9, 5e9)
    assert noise_figure_db(density) == pytest.approx(10 * math.log10(1 + 3 * 378.15 / 290), abs=0.005)
    network = read_two_port(folder / "attenuator_ports.s2p", 3.1e9, 5e9)
    assert np.abs(network.s[:, 1, 0]) == pytest.approx(0.5, abs=1e-6)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(0.0, abs=1e-6)


def test_noisy_load_doubles_noise_factor(run_deck):
    # The noiseless load of the other decks relies on noisy=0, which this case shows is honoured.
    folder = run_deck("attenuator_noise_load.sp", ["attenuator_noise_load.txt"])
    _, density = read_noise_spectrum(folder / "attenuator_noise_load.txt")
    assert noise_figure_db(density) == pytest.approx(10 * math.log10(8), abs=0.01)


@pytest.mark.parametrize("swapped", [False, True])
def test_script_on_ngspice_output(run_deck, swapped):
    run_deck("attenuator_noise.sp", ["attenuator_noise.txt"])
    folder = run_deck("attenuator_noise_load.sp", ["attenuator_noise_load.txt"])
    quiet, noisy = folder / "attenuator_noise.txt", folder / "attenuator_noise_load.txt"
    if swapped:
        quiet, noisy = noisy, quiet
    shutil.copy(quiet, folder / "noise_hi.txt")
    shutil.copy(noisy, folder / "noise_lo.txt")
    write_band_noise(folder)

    result = run_script("dewal.noise_figures", folder=folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"nf_hi_max_db", "nf_lo_max_db", "nf_hi_4g_db", "band_nf_hi_max_db"}
    high, low = (10 * math.log10(8), LOSS_DB) if swapped else (LOSS_DB, 10 * math.log10(8))
    assert figures["nf_hi_max_db"] == pytest.approx(high, abs=0.01)
    assert figures["nf_hi_4g_db"] == pytest.approx(high, abs=0.01)
    assert figures["nf_lo_max_db"] == pytest.approx(low, abs=0.01)
    assert figures["band_nf_hi_max_db"] == pytest.approx(2.835, abs=1e-5)


# KIT RESISTOR
def test_rppd_makes_thermal_noise(run_deck, pdk_root):
    osdi = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing")
    temperatures = (-40, 27, 105)
    outputs = [f"rppd_{kind}_{celsius}.txt" for kind in ("impedance", "noise")
               for celsius in temperatures]
    folder = run_deck("rppd_noise.sp", outputs, osdi=[osdi])

    for celsius in temperatures:
        impedance = np.loadtxt(folder / f"rppd_impedance_{celsius}.txt", ndmin=2)
        noise = np.loadtxt(folder / f"rppd_noise_{celsius}.txt", ndmin=2)
        assert impedance.shape == (3, 3) and noise.shape == (3, 2)
        assert np.array_equal(impedance[:, 0], noise[:, 0])
        resistance = impedance[:, 1]
        assert 900 < resistance[0] < 1300, "rppd w=1u l=4u should be near 1 kohm"
        thermal = 4 * BOLTZMANN * (celsius + 273.15) * resistance
        assert noise[:, 1] ** 2 == pytest.approx(thermal, rel=0.01, abs=0), f"{celsius} C"


# GENERATED SPECTRA IN BOTH ORDERS
def write_band_noise(folder, step_ghz=0.005, stop_ghz=2.485):
    # 2.0 dB at 2.4 GHz, rising by 0.1 dB every 10 MHz, so 2.835 dB at the band's upper edge
    frequency = grid(2.4, stop_ghz, step_ghz)
    write_noise(folder / "band_noise_hi.txt", frequency, density_for(2.0 + 10 * (frequency / 1e9 - 2.4)))


def write_pair(folder, swapped=False):
    frequency = grid(2.0, 6.0)
    high = density_for(2.5 + 0.4 * (frequency / 1e9 - 3.1) / 1.9)
    low = density_for(6.0 - (frequency / 1e9 - 3.1) / 1.9)
    if swapped:
        high, low = low, high
    write_noise(folder / "noise_hi.txt", frequency, high)
    write_noise(folder / "noise_lo.txt", frequency, low)
    write_band_noise(folder)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_in_band_follows_its_range(tmp_path, swapped):
    # Outside the band, the high range rises to 3.11 dB at 6 GHz and the low range to 6.58 dB at 2 GHz.
    write_pair(tmp_path, swapped)
    result = run_script("dewal.noise_figures", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    high, low, spot = (6.0, 2.9, 6.0 - 0.9 / 1.9) if swapped else (2.9, 6.0, 2.5 + 0.4 * 0.9 / 1.9)
    assert figures["nf_hi_max_db"] == pytest.approx(high, abs=1e-5)
    assert figures["nf_lo_max_db"] == pytest.approx(low, abs=1e-5)
    assert figures["nf_hi_4g_db"] == pytest.approx(spot, abs=1e-5)
    assert figures["band_nf_hi_max_db"] == pytest.approx(2.835, abs=1e-5)


# BAD INPUT
@pytest.mark.parametrize("name, problem", [
    ("noise_missing.txt", "no such file"),
    ("noise_empty.txt", "empty"),
    ("noise_garbled.txt", "line 2: "),
    ("noise_complex.txt", "line 1: 3 columns"),
])
def test_bad_noise_file_fails_with_its_name(name, problem):
    with pytest.raises(InputError) as caught:
        read_noise_spectrum(CASES / name)
    assert name in str(caught.value)
    assert problem in str(caught.value)


def test_vector_names_line_is_read():
    frequency, density = read_noise_spectrum(CASES / "noise_named.txt", 3.1e9, 5e9)
    assert len(frequency) == 3
    assert density == pytest.approx(1.8130598615e-09, rel=1e-6, abs=0)


def test_band_beyond_noise_file_fails():
    with pytest.raises(InputError, match="noise_named.txt: .*does not span the band 3 to 5 GHz"):
        read_noise_spectrum(CASES / "noise_named.txt", 3e9, 5e9)


def test_noiseless_source_is_refused():
    with pytest.raises(ValueError, match="below 1"):
        noise_figure_db(density_for([1.0, -0.5]))


def test_script_fails_on_missing_file(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "noise_hi.txt").unlink()
    result = run_script("dewal.noise_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "noise_hi.txt: no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("step_ghz, stop_ghz, problem", [
    (0.01, 2.49, "more than the 0.005 GHz allowed"),
    (0.005, 2.48, "does not span the band 2.4 to 2.4835 GHz"),
])
def test_band_sweep_too_coarse_or_short_fails(tmp_path, step_ghz, stop_ghz, problem):
    write_pair(tmp_path)
    write_band_noise(tmp_path, step_ghz, stop_ghz)
    result = run_script("dewal.noise_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_noise_hi.txt" in result.stderr and problem in result.stderr


def test_script_fails_on_missing_band_file(tmp_path):
    write_pair(tmp_path)
    (tmp_path / "band_noise_hi.txt").unlink()
    result = run_script("dewal.noise_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "band_noise_hi.txt: no such file" in result.stderr


def test_script_fails_on_garbled_file(tmp_path):
    write_pair(tmp_path)
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise_lo.txt")
    result = run_script("dewal.noise_figures", folder=tmp_path)
    assert result.returncode != 0
    assert "noise_lo.txt: line 2" in result.stderr
