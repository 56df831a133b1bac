import re
import sys
from pathlib import Path

import pytest

from dewal.simulate import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import package_kick  # noqa: E402
import package_sweep  # noqa: E402

CORNER = {"process": "ff", "vdd": 1.32, "temp": -40.0, "res": "bcs", "cap": "bcs"}
FILES = ["ind_q10.spice", "dewal_core.spice", "dewal.spice"]


def deck(template=None, low_range=False, load="port"):
    template = package_sweep.DECK.read_text() if template is None else template
    return package_kick.kick_deck(template, "kick", CORNER, Path("/kit"), Path("/snapshot"), FILES, low_range, load)


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.strip() and line[0].isalpha()}


# CASES
def test_every_corner_runs_both_ranges_with_both_loads():
    assert package_kick.CORNERS == ("ff_cold", "ss_hot")
    assert package_kick.cases(["ff_cold", "ss_hot"]) == [
        ("ff_cold", "high", "port"), ("ff_cold", "high", "reactive"),
        ("ff_cold", "low", "port"), ("ff_cold", "low", "reactive"),
        ("ss_hot", "high", "port"), ("ss_hot", "high", "reactive"),
        ("ss_hot", "low", "port"), ("ss_hot", "low", "reactive"),
    ]


# DECK
def test_deck_keeps_the_package_of_the_package_bench():
    parts = elements(deck())
    bench = elements(package_sweep.DECK.read_text())
    for name in ("Lpkg_vdd", "Rpkg_vdd", "Lpkg_vss", "Rpkg_vss", "Lpkg_vss_buf", "Rpkg_vss_buf", "Xdut", "Vdd"):
        assert parts[name] == bench[name], name
    assert "\n.param ground_l=0.3n ground_r=0.05\n" in deck()


def test_deck_terminates_rfin_and_loads_rfout_with_50_ohm():
    parts = elements(deck())
    assert parts["Rsource"] == ["RFIN", "0", "50"]
    assert parts["Rload"] == ["RFOUT", "0", "50"]
    for name in ("V1", "V2", "Esource", "Lreactive"):
        assert name not in parts


def test_reactive_load_has_no_50_ohm():
    parts = elements(deck(load="reactive"))
    assert parts["Lreactive"] == ["RFOUT", "reactive", "0.2n"]
    assert parts["Rreactive"] == ["reactive", "0", "0.5"]
    assert "Rload" not in parts


def test_kick_is_2_ma_for_20_ps_into_rfout():
    line = next(line for line in deck().splitlines() if line.startswith("Ikick"))
    assert line.split()[1:3] == ["0", "RFOUT"]
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, currents = values[0::2], values[1::2]
    assert max(currents) == 2e-3
    plateau = [time for time, current in zip(times, currents) if current == 2e-3]
    assert plateau[-1] - plateau[0] == pytest.approx(20e-12)
    assert currents[-1] == 0 and times[-1] == pytest.approx(package_kick.KICK_END_S)


@pytest.mark.parametrize("low_range, value", [(False, 0), (True, 1)])
def test_deck_selects_its_range(low_range, value):
    text = deck(low_range=low_range)
    assert f"\n.param lowg_on={value}\n" in text
    assert text.count(".param lowg_on") == 1


def test_deck_saves_rfout_alone_and_starts_from_the_operating_point():
    text = deck()
    assert "\n.save v(RFOUT)\n" in text and text.count(".save") == 1
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert "uic" not in tran
    assert [float(value) for value in tran.split()[1:]] == [5e-12, 4e-9, 0.0, 5e-12]
    assert ".control" in text and "\nsp " not in text and "\nnoise " not in text


def test_deck_takes_the_corner_and_the_transient_options():
    text = deck()
    assert "\n.options seed=1 reltol=1e-4 method=gear\n" in text
    assert "\n.options method=trap chgtol=1e-16\n" in text
    assert "\n.temp -40\n.param vdd=1.32\n" in text
    assert "mos_ff" in text and "\n.include /snapshot/dewal_core.spice\n" in text


# BENCH CHANGES THAT MUST STOP IT
def test_another_element_in_the_port_section_fails():
    template = package_sweep.DECK.read_text().replace("V2 RFOUT 0", "Cextra RFOUT 0 1p\nV2 RFOUT 0")
    with pytest.raises(SimulationError, match="port section"):
        deck(template)


def test_bench_without_its_port_section_fails():
    template = package_sweep.DECK.read_text().replace("* PORTS AT THE BOARD'S GROUND", "* PORTS")
    with pytest.raises(SimulationError, match="PORTS AT THE BOARD'S GROUND"):
        deck(template)


def test_bench_without_its_range_parameter_fails():
    template = package_sweep.DECK.read_text().replace(".param lowg_on=0", ".param lowg_on=1")
    with pytest.raises(SimulationError, match="lowg_on"):
        deck(template, low_range=True)


# TABLE AND VERDICT
def result(rate, verdict, ratio):
    return {"frequency": 5.0e9, "rate": rate, "decay": -1 / rate if rate < 0 else float("inf"),
            "ratio": ratio, "peaks": 30, "verdict": verdict}


def test_table_gives_the_decay_time_or_the_growth_rate():
    rows = [package_kick.row_of("ff_cold", "high", "port", result(-2e9, "decays", 0.02), 41.0),
            package_kick.row_of("ff_cold", "high", "reactive", result(0.55e9, "grows", 9.6), 40.0)]
    assert rows[0]["decay_ns"] == pytest.approx(0.5) and rows[0]["growth_per_ns"] == ""
    assert rows[1]["growth_per_ns"] == pytest.approx(0.55) and rows[1]["decay_ns"] == ""
    lines = package_kick.table(rows).splitlines()
    assert "0.500 ns" in lines[1] and "decays" in lines[1] and "50 ohm" in lines[1]
    assert "grows 0.550/ns" in lines[2] and " 9.6 " in lines[2] and "0.2 nH + 0.5 ohm" in lines[2]
    assert "5.000" in lines[2]


@pytest.mark.parametrize("verdict", ["grows", "does not decay"])
@pytest.mark.parametrize("reverse", [False, True])
def test_one_case_that_fails_fails_the_run(verdict, reverse):
    rows = [package_kick.row_of("ss_hot", "low", "port", result(-2e9, "decays", 0.02), 40.0),
            package_kick.row_of("ss_hot", "low", "reactive", result(-0.1e9, verdict, 0.8), 40.0)]
    if reverse:
        rows.reverse()
    assert not package_kick.every_case_decays(rows)
    assert package_kick.every_case_decays(rows[:1] if not reverse else rows[1:])


def test_response_without_ringing_has_no_frequency():
    quiet = result(-2e9, "decays", 0.002)
    quiet["frequency"] = None
    row = package_kick.row_of("ff_cold", "low", "port", quiet, 41.0)
    assert row["frequency_ghz"] == ""
    assert " none " in package_kick.table([row]).splitlines()[1]


def test_failed_or_missing_runs_fail():
    failed = package_kick.row_of("ss_hot", "low", "port", None, 3.0)
    assert failed["verdict"] == "failed"
    assert "failed" in package_kick.table([failed])
    assert not package_kick.every_case_decays([failed])
    assert not package_kick.every_case_decays([])
