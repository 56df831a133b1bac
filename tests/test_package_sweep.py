import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dewal.simulate import SimulationError, write_csv

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import package_sweep  # noqa: E402

LIMITS = package_sweep.package_limits()
GOOD = {"pkg_s21_hi_min_db": 12.0, "pkg_s11_hi_max_db": -11.0, "pkg_s11_lo_max_db": -12.0,
        "pkg_nf_hi_max_db": 3.0, "pkg_drop_4g_db": 10.0, "pkg_mu_hi_min": 1.05, "pkg_mu_lo_min": 1.05,
        "pkg_s21_hi_max_db": 15.0, "pkg_s21_lo_min_db": 3.0, "pkg_nf_lo_max_db": 6.0,
        "pkg_mu_hi_min_ghz": 0.1, "pkg_mu_lo_min_ghz": 0.1, "pkg_band_s21_hi_min_db": 12.0,
        "pkg_band_s11_hi_max_db": -10.0, "pkg_band_s11_lo_max_db": -12.0, "pkg_band_drop_2g44_db": 9.5,
        "pkg_band_mu_hi_min": 1.05, "pkg_band_mu_lo_min": 1.05, "pkg_band_s22_hi_max_db": -12.0,
        "pkg_band_nf_hi_max_db": 2.5}


def point(lead_nh, k=0.0, corner="ss_hot", **changes):
    return {"lead_nh": lead_nh, "k": k, **GOOD, **changes, "corner": corner}


def sweep(s21_by_lead, corner="ss_hot"):
    return [point(lead, corner=corner, pkg_s21_hi_min_db=s21) for lead, s21 in s21_by_lead]


# SWEEP POINTS
def test_leads_run_from_0_to_half_a_nanohenry_at_k_0():
    leads = [lead for lead, k in package_sweep.sweep_points() if k == 0]
    assert leads == pytest.approx([0.05 * step for step in range(11)])


def test_couplings_take_both_signs_at_the_nominal_lead():
    couplings = sorted(k for lead, k in package_sweep.sweep_points() if lead == 0.3)
    assert couplings == pytest.approx([-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    assert all(lead == 0.3 for lead, k in package_sweep.sweep_points() if k)


def test_both_corners_by_default():
    assert package_sweep.CORNERS == ("ff_cold", "ss_hot")


# ROWS
def test_rows_are_the_package_rows_of_the_configuration():
    rows = {row: (figure, low, high) for row, figure, low, high in LIMITS}
    assert rows["pkg_s21_high"] == ("pkg_s21_hi_min_db", 9.0, None)
    assert rows["pkg_drop"] == ("pkg_drop_4g_db", 8.0, 12.0)
    assert rows["pkg_mu_low"] == ("pkg_mu_lo_min", 1.0, None)
    assert rows["pkg_band_drop"] == ("pkg_band_drop_2g44_db", 8.0, 12.0)
    assert rows["pkg_band_nf_high"] == ("pkg_band_nf_hi_max_db", None, 4.5)
    assert len(rows) == 14


def test_each_limit_misses_on_its_own_side():
    assert package_sweep.missed_rows(point(0.3), LIMITS) == []
    assert package_sweep.missed_rows(point(0.3, pkg_drop_4g_db=12.5), LIMITS) == ["pkg_drop"]
    assert package_sweep.missed_rows(point(0.3, pkg_drop_4g_db=7.5), LIMITS) == ["pkg_drop"]
    assert package_sweep.missed_rows(point(0.3, pkg_s11_lo_max_db=-7.9), LIMITS) == ["pkg_s11_low"]
    assert package_sweep.missed_rows(point(0.3, pkg_mu_hi_min=-1.05), LIMITS) == ["pkg_mu_high"]
    assert package_sweep.missed_rows(point(0.3, pkg_band_s11_hi_max_db=-7.9), LIMITS) == ["pkg_band_s11_high"]
    assert package_sweep.missed_rows(point(0.3, pkg_band_mu_lo_min=0.99), LIMITS) == ["pkg_band_mu_low"]


def test_band_row_alone_stops_the_holding_lead():
    points = [point(0.0), point(0.05), point(0.1, pkg_band_drop_2g44_db=7.9), point(0.15)]
    assert package_sweep.largest_holding_lead(points, LIMITS) == 0.05


# LARGEST LEAD THAT HOLDS
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_lead_in_both_orders(reverse):
    points = sweep([(0.0, 13.0), (0.1, 11.0), (0.2, 9.5), (0.3, 8.9), (0.4, 7.0)])
    points += [point(0.3, k=0.2, pkg_s21_hi_min_db=12.0)]
    if reverse:
        points.reverse()
    assert package_sweep.largest_holding_lead(points, LIMITS) == 0.2


def test_lead_beyond_a_failure_does_not_count():
    points = sweep([(0.0, 13.0), (0.1, 8.0), (0.2, 9.5)])
    assert package_sweep.largest_holding_lead(points, LIMITS) == 0.0


def test_no_lead_holds():
    points = [point(0.0, pkg_mu_lo_min=0.9), point(0.1)]
    assert package_sweep.largest_holding_lead(points, LIMITS) is None


def test_repeated_lead_fails():
    with pytest.raises(SimulationError, match="twice"):
        package_sweep.largest_holding_lead(sweep([(0.1, 12.0), (0.1, 11.0)]), LIMITS)


def test_mixed_corners_fail():
    points = sweep([(0.0, 13.0)], "ff_cold") + sweep([(0.1, 12.0)], "ss_hot")
    with pytest.raises(SimulationError, match="more than one corner"):
        package_sweep.largest_holding_lead(points, LIMITS)


# LARGEST LEAD AT EACH CORNER
@pytest.mark.parametrize("reverse", [False, True])
def test_each_corner_keeps_its_own_largest_lead(reverse):
    ff_cold = [point(0.0, corner="ff_cold"), point(0.05, corner="ff_cold", pkg_drop_4g_db=12.2),
               point(0.1, corner="ff_cold")]
    ss_hot = sweep([(0.0, 13.0), (0.05, 12.0), (0.1, 10.0), (0.15, 8.5)], "ss_hot")
    points = ss_hot + ff_cold if reverse else ff_cold + ss_hot
    leads = package_sweep.holding_leads(points, LIMITS)
    assert leads == {"ff_cold": 0.0, "ss_hot": 0.1}
    assert list(leads) == (["ss_hot", "ff_cold"] if reverse else ["ff_cold", "ss_hot"])


def test_corner_where_no_lead_holds():
    points = sweep([(0.0, 13.0), (0.05, 12.0)], "ss_hot") + [point(0.0, corner="ff_cold", pkg_mu_hi_min=0.9)]
    assert package_sweep.holding_leads(points, LIMITS) == {"ss_hot": 0.05, "ff_cold": None}


# SWEEP FILE
def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "ss_hot.csv"
    write_csv(path, package_sweep.CSV_COLUMNS, sweep([(0.0, 13.0), (0.05, 9.2), (0.1, 8.5), (0.3, 9.5)])
              + [point(0.3, k=-0.4, pkg_s21_hi_min_db=7.0)])
    points = package_sweep.read_sweep(path, "ss_hot")
    assert package_sweep.largest_holding_lead(points, LIMITS) == 0.05
    assert [point["k"] for point in points if point["lead_nh"] == 0.3] == [0.0, -0.4]


def test_sweep_file_of_another_corner_fails(tmp_path):
    path = tmp_path / "ss_hot.csv"
    write_csv(path, package_sweep.CSV_COLUMNS, sweep([(0.0, 13.0)], "ss_hot") + sweep([(0.05, 9.2)], "ff_cold"))
    with pytest.raises(SimulationError, match="points of ff_cold"):
        package_sweep.read_sweep(path, "ss_hot")


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "ss_hot.csv"
    write_csv(path, package_sweep.CSV_COLUMNS, sweep([(0.0, 13.0), (0.05, 9.2)]))
    path.write_text(path.read_text().replace("9.2", "9.x2"))
    with pytest.raises(SimulationError, match="garbled row"):
        package_sweep.read_sweep(path, "ss_hot")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        package_sweep.read_sweep(tmp_path / "ff_cold.csv", "ff_cold")


def test_sweep_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "ss_hot.csv"
    path.write_text("lead_nh,k,pkg_s21_hi_min_db\n0,0,12\n")
    with pytest.raises(SimulationError, match="unexpected columns"):
        package_sweep.read_sweep(path, "ss_hot")


# DECK OF ONE POINT
CORNER = {"process": "ss", "vdd": 1.08, "temp": 105.0, "res": "wcs", "cap": "wcs"}
FILES = ["ind_q10.spice", "dewal_core.spice", "dewal.spice"]


def deck(template, lead_nh, k):
    return package_sweep.point_deck(template, "ss_hot", CORNER, Path("/kit"), Path("/snapshot"), FILES, lead_nh, k)


def test_deck_scales_the_ground_lead_and_couples_ls():
    text = deck(package_sweep.DECK.read_text(), 0.45, 0.3)
    assert "\n.param ground_l=0.45n ground_r=0.075\n" in text
    assert "\nKls l.xdut.xls.lcoil lpkg_vss 0.3\n" in text
    assert "\n.include /snapshot/dewal_core.spice\n" in text and "include ip/" not in text
    assert "\n.temp 105\n.param vdd=1.08\n" in text


def test_deck_couples_ls_with_a_negative_k():
    text = deck(package_sweep.DECK.read_text(), 0.3, -0.2)
    assert "\nKls l.xdut.xls.lcoil lpkg_vss -0.2\n" in text
    assert "\n.param ground_l=0.3n ground_r=0.05\n" in text


def test_deck_without_coupling_has_no_mutual():
    text = deck(package_sweep.DECK.read_text(), 0.0, 0.0)
    assert "\n.param ground_l=0n ground_r=0\n" in text
    assert "Kls" not in text


def test_deck_without_the_lead_parameters_fails():
    template = package_sweep.DECK.read_text().replace(".param ground_l=", ".param lead_l=")
    with pytest.raises(SimulationError, match="ground_l"):
        deck(template, 0.3, 0.0)


def test_deck_with_another_include_fails():
    template = package_sweep.DECK.read_text().replace("ip/dewal.spice", "ip/other.spice")
    with pytest.raises(SimulationError, match="includes"):
        deck(template, 0.3, 0.0)


# MUTUAL ACROSS SUBCIRCUITS IN NGSPICE
def test_top_level_mutual_reaches_a_coil_inside_subcircuits(run_deck):
    folder = run_deck("mutual_across_scopes.sp", ["mutual_aiding.txt", "mutual_opposing.txt", "mutual_negative.txt"])
    for name, sign in (("mutual_aiding.txt", 1), ("mutual_opposing.txt", -1), ("mutual_negative.txt", -1)):
        frequency, real, imaginary = np.loadtxt(folder / name)
        assert frequency == 1e9
        assert complex(real, imaginary) == pytest.approx(sign * 1j * math.pi, rel=1e-6, abs=1e-6), name
