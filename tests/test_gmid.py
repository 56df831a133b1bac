import sys
from pathlib import Path

import pytest

from dewal.simulate import SimulationError, read_csv

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import gmid  # noqa: E402


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build(folder)
    return {
        (device, length): read_csv(folder / gmid.table_name(device, length), gmid.COLUMNS)
        for device in gmid.DEVICES
        for length in gmid.LENGTHS_UM
    }


def row_at(rows, vgs):
    return min(rows, key=lambda row: abs(row["vgs_v"] - vgs))


# SHAPE OF EVERY TABLE
def test_every_table_is_full(tables):
    for rows in tables.values():
        assert len(rows) == round(gmid.VGS_STOP / gmid.VGS_STEP) + 1


def test_weak_inversion_gm_id_is_high(tables):
    for rows in tables.values():
        weak = [row for row in rows if row["id_ua_per_um"] < 0.01]
        assert weak
        assert all(20 < row["gm_id_per_v"] < 40 for row in weak)


def test_gm_id_falls_with_current_above_weak_inversion(tables):
    for rows in tables.values():
        strong = [row for row in rows if row["id_ua_per_um"] > 1]
        assert len(strong) > 100
        values = [row["gm_id_per_v"] for row in strong]
        assert all(later < earlier for earlier, later in zip(values, values[1:]))


# KNOWN ANSWERS
def test_ft_matches_model_unity_gain_frequency(tables):
    # sg13_lv_nmos w=5u l=0.13u at Vgs = Vds = 0.6 V, tt: gm 1.243 mS over 8.08 fF of
    # gate capacitance from an AC run gives 24.48 GHz, which PSP also reports as fug.
    row = row_at(tables[("nmos", 0.13)], 0.6)
    assert row["ft_ghz"] == pytest.approx(24.48, rel=0.02)


def test_nmos_carries_more_than_pmos(tables):
    for length in gmid.LENGTHS_UM:
        nmos = row_at(tables[("nmos", length)], 0.8)["id_ua_per_um"]
        pmos = row_at(tables[("pmos", length)], 0.8)["id_ua_per_um"]
        assert nmos > 1.5 * pmos


def test_longer_channel_is_slower(tables):
    for device in gmid.DEVICES:
        peaks = [max(row["ft_ghz"] for row in tables[(device, length)]) for length in gmid.LENGTHS_UM]
        assert all(later < earlier for earlier, later in zip(peaks, peaks[1:]))


# BAD INPUTS
def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        gmid.build(tmp_path / "out")


def test_unset_kit_fails_with_exit_code(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(sys, "argv", ["gmid.py", str(tmp_path / "out")])
    assert gmid.main() == 1
