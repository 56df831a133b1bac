import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, band_high, band_low, grid, write_band_sweeps, write_noise, write_touchstone
from dewal import InputError
from dewal.noise import BOLTZMANN, T0

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import datasheet_plots  # noqa: E402

CORNERS, ROWS = datasheet_plots.read_limits()
S21_BY_CORNER = {"tt": 14.7, "ss_cold": 13.6, "ss_hot": 12.5, "ff_cold": 16.0}
BAND_S21_BY_CORNER = {"tt": 12.9, "ss_cold": 12.1, "ss_hot": 11.4, "ff_cold": 13.9}
MODEL_FILES = {"tone_levels.csv": "datasheet_tone_levels.csv", "model_tone.csv": "datasheet_model_tone.csv",
               "model_two_tone.csv": "datasheet_model_two_tone.csv"}


# SYNTHETIC RUN FOLDER
def write_values(path, s21_by_corner, samples=(), band_s21_by_corner=BAND_S21_BY_CORNER):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"s21_high,{corner},{value},dB,configured" for corner, value in s21_by_corner.items()]
    lines += [f"band_s21_high,{corner},{value},dB,configured" for corner, value in band_s21_by_corner.items()]
    lines += [f"startup_mismatch,tt sample {index},{value},us,configured"
              for index, value in enumerate(samples, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    write_values(spec / "values.csv", S21_BY_CORNER)

    frequency = grid(0.1, 20.0, 0.1)
    gain = np.zeros((len(frequency), 2, 2), dtype=complex)
    gain[:, 0, 0] = gain[:, 1, 1] = 0.2
    gain[:, 1, 0] = 4.0
    density = np.full(len(grid(3.1, 5.0)), np.sqrt(10 ** 0.25 * 4 * BOLTZMANN * T0 * 50))
    for corner in CORNERS:
        for bench in ("sp", "noise", "startup", "model"):
            (spec / bench / corner).mkdir(parents=True)
        write_touchstone(spec / "sp" / corner / "sp_hi.s2p", frequency, gain)
        write_touchstone(spec / "sp" / corner / "sp_lo.s2p", frequency, gain / 3)
        write_band_sweeps(spec / "sp" / corner)
        write_noise(spec / "noise" / corner / "noise_hi.txt", grid(3.1, 5.0), density)
        shutil.copy(CASES / "datasheet_startup.txt", spec / "startup" / corner / "startup.txt")
        for name, case in MODEL_FILES.items():
            shutil.copy(CASES / case, spec / "model" / corner / name)
    (tmp_path / "tone").mkdir()
    shutil.copy(CASES / "datasheet_sweep.csv", tmp_path / "tone" / "tt.csv")
    (tmp_path / "two_tone").mkdir()
    shutil.copy(CASES / "datasheet_two_tone.csv", tmp_path / "two_tone" / "ss_hot.csv")
    return folder


def draw(run, *options):
    doc = run.parent / "doc"
    code = datasheet_plots.main([str(run), "--doc", str(doc), "--tone", str(run.parent / "tone"),
                                 "--two-tone", str(run.parent / "two_tone"), *options])
    return code, doc


# READING
def test_missing_values_csv_fails(run, capsys):
    (run / "spec" / "values.csv").unlink()
    code, doc = draw(run)
    assert code == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert not doc.exists()


def test_missing_s2p_fails_and_draws_nothing(run, capsys):
    (run / "spec" / "sp" / "ss_hot" / "sp_lo.s2p").unlink()
    code, doc = draw(run)
    assert code == 1
    assert "ss_hot/sp_lo.s2p: no such file" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("lowest", ["ss_hot", "ff_cold"])
def test_worst_corner_is_the_lowest_s21(tmp_path, lowest):
    other = "ff_cold" if lowest == "ss_hot" else "ss_hot"
    s21 = dict(S21_BY_CORNER, **{lowest: 11.2, other: 11.9})
    write_values(tmp_path / "values.csv", s21)
    values = datasheet_plots.read_values(tmp_path / "values.csv", CORNERS, ROWS)
    assert datasheet_plots.worst_corner(values, CORNERS) == lowest


def test_mismatch_row_shows_its_worst_sample(tmp_path):
    write_values(tmp_path / "values.csv", S21_BY_CORNER, samples=(0.40, 0.47, 0.41))
    values = datasheet_plots.read_values(tmp_path / "values.csv", CORNERS, ROWS)
    table = datasheet_plots.figure_table(values, CORNERS, ROWS)
    assert "| startup_mismatch | at most 1 us | 0.4700 (+0.5300, sample 2 of 3) |  |  |  |" in table
    assert "| iip3_low | at least -5 dBm | not run | not run | not run | not run |" in table


def test_titles_follow_the_netlist_of_the_run(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, S21_BY_CORNER)
    assert datasheet_plots.run_netlist(path) == "extracted"
    path.write_text(path.read_text().replace("configured", "schematic"))
    assert datasheet_plots.run_netlist(path) == "schematic"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("schematic", "layout")]) + "\n")
    with pytest.raises(InputError, match="layout and schematic"):
        datasheet_plots.run_netlist(path)


def test_garbled_model_line_fails(tmp_path):
    path = tmp_path / "model_tone.csv"
    path.write_text("power_dbm,gain_db,phase_deg\n-40,5.7,-120\n-30,5.7 dB,-120\n")
    with pytest.raises(InputError, match="line 3"):
        datasheet_plots.read_columns(path, datasheet_plots.TONE_COLUMNS)


def test_sweep_names_its_netlist(tmp_path):
    table = datasheet_plots.read_columns(CASES / "datasheet_sweep.csv", datasheet_plots.SWEEP_COLUMNS, netlist=True)
    assert table["netlist"] == "extracted"
    mixed = tmp_path / "mixed.csv"
    lines = (CASES / "datasheet_sweep.csv").read_text().splitlines()
    mixed.write_text("\n".join(lines[:-1] + [lines[-1].replace("extracted", "schematic")]) + "\n")
    with pytest.raises(InputError, match="netlist column"):
        datasheet_plots.read_columns(mixed, datasheet_plots.SWEEP_COLUMNS, netlist=True)


def test_sweep_without_netlist_column_fails():
    with pytest.raises(InputError, match="columns"):
        datasheet_plots.read_columns(CASES / "datasheet_sweep.csv", datasheet_plots.SWEEP_COLUMNS)


def test_iip3_lines_of_a_known_amplifier():
    table = datasheet_plots.read_columns(CASES / "datasheet_model_two_tone.csv", datasheet_plots.TWO_TONE_COLUMNS)
    fit = datasheet_plots.extrapolate_iip3(table["power_dbm"], table["fundamental_dbm"], table["im3_dbm"])
    assert fit["iip3_dbm"] == pytest.approx(2.0, abs=0.01)
    assert fit["oip3_dbm"] == pytest.approx(7.7, abs=0.01)


# 2.4 GHZ BAND
def test_band_sweeps_join_fine_points_into_the_wide_ones(tmp_path):
    write_band_sweeps(tmp_path)
    joined = datasheet_plots.join_sweeps(tmp_path / "band_wide_hi.s2p", tmp_path / "band_fine_hi.s2p")
    ghz = joined["f"] / 1e9
    assert ghz[0] == pytest.approx(2.0) and ghz[-1] == pytest.approx(3.0)
    assert np.all(np.diff(ghz) > 0)
    inside = (ghz >= 2.4 - 1e-9) & (ghz <= 2.485 + 1e-9)
    assert np.count_nonzero(inside) == 18
    assert np.diff(ghz[inside]) == pytest.approx(np.full(17, 0.005))
    assert np.count_nonzero(~inside) == 8 + 11
    s21 = 20 * np.log10(np.abs(joined["s"][:, 1, 0]))
    assert s21 == pytest.approx(band_high()[0](ghz), abs=1e-6)


def test_band_plot_takes_the_lowest_band_s21(run, capsys):
    s21 = dict(BAND_S21_BY_CORNER, ff_cold=10.2)
    write_values(run / "spec" / "values.csv", S21_BY_CORNER, band_s21_by_corner=s21)
    code, doc = draw(run)
    assert code == 0
    output = capsys.readouterr().out
    assert "worst corner by s21_high: ss_hot" in output
    assert "worst corner by band_s21_high: ff_cold" in output
    assert (doc / "datasheet-band-sparameters.png").stat().st_size < datasheet_plots.MAX_BYTES


def test_missing_band_sweep_fails_unless_left_out(run, capsys):
    (run / "spec" / "sp" / "tt" / "band_fine_lo.s2p").unlink()
    code, doc = draw(run)
    assert code == 1
    error = capsys.readouterr().err
    assert "band_sparameters: " in error and "tt/band_fine_lo.s2p: no such file" in error
    assert not doc.exists()

    code, doc = draw(run, "--leave-out", "band_sparameters")
    assert code == 0
    assert not (doc / "datasheet-band-sparameters.png").exists()


def test_run_without_band_rows_fails_on_the_band_plot(run, capsys):
    write_values(run / "spec" / "values.csv", S21_BY_CORNER, band_s21_by_corner={})
    code, doc = draw(run)
    assert code == 1
    error = capsys.readouterr().err
    assert "band_sparameters: values.csv has no band_s21_high at tt, ss_cold, ss_hot, ff_cold" in error


def test_coarse_fine_sweep_fails(tmp_path):
    write_band_sweeps(tmp_path, fine_step_ghz=0.01, fine_stop_ghz=2.49)
    with pytest.raises(InputError, match="band_fine_hi.s2p: frequency points are up to 0.01 GHz apart"):
        datasheet_plots.join_sweeps(tmp_path / "band_wide_hi.s2p", tmp_path / "band_fine_hi.s2p")


def test_fine_sweep_short_of_the_band_fails(tmp_path):
    write_band_sweeps(tmp_path, fine_stop_ghz=2.48)
    with pytest.raises(InputError, match="does not span the band 2.4 to 2.4835 GHz"):
        datasheet_plots.join_sweeps(tmp_path / "band_wide_hi.s2p", tmp_path / "band_fine_hi.s2p")


def test_sweeps_of_two_runs_are_not_joined(tmp_path):
    write_band_sweeps(tmp_path)
    (tmp_path / "other").mkdir()
    write_band_sweeps(tmp_path / "other", high=band_low())
    with pytest.raises(InputError, match="differs from band_wide_hi.s2p by .* at 2.4 GHz"):
        datasheet_plots.join_sweeps(tmp_path / "band_wide_hi.s2p", tmp_path / "other" / "band_fine_hi.s2p")


# BAND TIMING
# The case's supply current settles at 17.4 mA in the low range, then at 17.6 mA after BAND's rise
# with a 1 mA kick decaying in 50 ns, and at 17.9 mA after LOWG's fall with a -0.8 mA kick
# decaying in 30 ns, on 20 ns steps.
def test_band_timing_of_a_known_trace():
    timing = datasheet_plots.read_band_timing(CASES / "datasheet_startup.txt")
    assert timing["low_range"] == pytest.approx(17.4, abs=1e-6)
    rise, fall = timing["edges"]
    assert rise["settled"] == pytest.approx(17.6, abs=1e-4)
    assert fall["settled"] == pytest.approx(17.9, abs=1e-4)
    assert rise["settle_ns"] == pytest.approx(220)
    assert fall["settle_ns"] == pytest.approx(120)
    assert timing["time_us"][0] == pytest.approx(6.5) and timing["time_us"][-1] == pytest.approx(9.0)


def test_settling_percent_is_an_option(run, capsys):
    code, doc = draw(run, "--settle-within", "1")
    assert code == 0
    assert ("supply current at ss_hot: 17.400 mA before BAND rises, 17.600 mA after BAND rises and 17.900 mA "
            "after LOWG falls; within 1% in 100 ns after BAND rises and within 1% in 60 ns after LOWG falls"
            in capsys.readouterr().out)
    assert (doc / "datasheet-band-timing.png").stat().st_size < datasheet_plots.MAX_BYTES


def test_settling_percent_must_be_positive(run):
    with pytest.raises(SystemExit):
        draw(run, "--settle-within", "0")


def test_supply_still_moving_is_reported(tmp_path):
    lines = (CASES / "datasheet_startup.txt").read_text().splitlines()
    drifting = [lines[0]]
    for line in lines[1:]:
        time, id1, idd = (float(field) for field in line.split())
        if time > 7e-6:
            idd -= 0.1e-3 * (time - 7e-6) * 1e6
        drifting.append(f" {time:.12e}  {id1:.12e}  {idd:.12e}")
    path = tmp_path / "startup.txt"
    path.write_text("\n".join(drifting) + "\n")
    rise, fall = datasheet_plots.read_band_timing(path)["edges"]
    assert rise["settle_ns"] is None
    assert datasheet_plots.settle_text(rise, 0.1) == "not within 0.1% by 8 us"


def test_startup_run_before_the_band_fails_on_the_band_timing_alone(run, capsys):
    for corner in CORNERS:
        shutil.copy(CASES / "datasheet_startup_7us.txt", run / "spec" / "startup" / corner / "startup.txt")
    code, doc = draw(run)
    assert code == 1
    error = capsys.readouterr().err
    assert "band_timing: " in error
    assert ("tt/startup.txt: the run ends at 7 us, before 9 us, so it lacks BAND's rise at 7 us or LOWG's "
            "fall at 8 us") in error
    assert not any(line.strip().startswith("startup:") for line in error.splitlines())
    assert not doc.exists()

    code, doc = draw(run, "--leave-out", "band_timing")
    assert code == 0
    assert (doc / "datasheet-startup.png").is_file()
    assert not (doc / "datasheet-band-timing.png").exists()


def test_window_without_points_fails(tmp_path):
    lines = (CASES / "datasheet_startup.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if not 8.5e-6 < float(line.split()[0]) < 9e-6]
    path = tmp_path / "startup.txt"
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(InputError, match="0 points from 8.5 to 9 us, at least 10 needed"):
        datasheet_plots.read_band_timing(path)


# WHOLE SCRIPT
def test_every_plot_is_drawn_and_small(run):
    code, doc = draw(run)
    assert code == 0
    for name in datasheet_plots.PLOTS.values():
        size = (doc / name).stat().st_size
        assert 0 < size < datasheet_plots.MAX_BYTES


def test_missing_model_file_is_named_unless_left_out(run, capsys):
    (run / "spec" / "model" / "ss_cold" / "model_two_tone.csv").unlink()
    code, doc = draw(run)
    assert code == 1
    assert "ss_cold/model_two_tone.csv: no such file" in capsys.readouterr().err
    assert not doc.exists()

    code, doc = draw(run, "--leave-out", "iip3")
    assert code == 0
    assert "left out: iip3" in capsys.readouterr().out
    assert sorted(path.name for path in doc.iterdir()) == sorted(
        name for plot, name in datasheet_plots.PLOTS.items() if plot != "iip3")


def test_trial_run_at_two_corners(run, capsys):
    two = ("tt", "ss_hot")
    write_values(run / "spec" / "values.csv", {corner: S21_BY_CORNER[corner] for corner in two},
                 band_s21_by_corner={corner: BAND_S21_BY_CORNER[corner] for corner in two})
    for bench in ("sp", "noise", "startup", "model"):
        for corner in ("ss_cold", "ff_cold"):
            shutil.rmtree(run / "spec" / bench / corner)

    code, doc = draw(run)
    assert code == 1
    assert "values.csv has s21_high at tt, ss_hot but not at ss_cold, ff_cold" in capsys.readouterr().err

    code, doc = draw(run, "--corner", "tt,ss_hot")
    assert code == 0
    output = capsys.readouterr().out
    assert "worst corner by band_s21_high: ss_hot" in output
    assert "| row | limit | tt | ss_hot |" in output
    assert "| s21_high | at least 9 dB | 14.70 (+5.70) | 12.50 (+3.50) |" in output
    assert sorted(path.name for path in doc.iterdir()) == sorted(datasheet_plots.PLOTS.values())


def test_unknown_corner_fails(run, capsys):
    code, doc = draw(run, "--corner", "tt", "--corner", "hot")
    assert code == 1
    assert "no corner hot" in capsys.readouterr().err


# OWN ROWS
def test_own_rows_join_the_locked_ones():
    assert ROWS["s21_high"]["min"] == 9.0
    assert ROWS["pkg_s21_high"]["min"] == 9.0
    assert ROWS["s22_low"]["max"] == -8.0
    assert ROWS["s22_low_stretch"]["stretch"]


def test_row_given_twice_fails(tmp_path):
    config = tmp_path / "own.toml"
    config.write_text('[[spec]]\nname = "s21_high"\nfigure = "sp.s21_hi_min_db"\nmin = 8.0\nunit = "dB"\n')
    with pytest.raises(InputError, match="twice"):
        datasheet_plots.read_limits(config=config)


def band_table(tmp_path, drop=()):
    lines = (CASES / "datasheet_band_values.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(tuple(f"{name}," for name in drop))]
    (tmp_path / "values.csv").write_text("\n".join(kept) + "\n")
    values = datasheet_plots.read_values(tmp_path / "values.csv", CORNERS, ROWS)
    return datasheet_plots.figure_table(values, CORNERS, ROWS).splitlines()


def test_band_rows_print_per_corner_with_margins(tmp_path):
    table = band_table(tmp_path)
    assert ("| band_s21_high | at least 9 dB | 12.93 (+3.93) | 12.10 (+3.10) | 11.80 (+2.80) "
            "| 14.02 (+5.02) |") in table
    assert "| band_drop | 8 to 12 dB | 9.550 (+1.550) | 9.620 (+1.620) | 8.950 (+0.950) | 10.30 (+1.70) |" in table
    assert ("| pkg_band_mu_low | at least 1 | 1.080 (+0.080) | 1.110 (+0.110) | 1.110 (+0.110) "
            "| 1.060 (+0.060) |") in table
    assert ("| band_s21_high_stretch | at least 12 dB (stretch) | 12.93 (+0.93) | 12.10 (+0.10) | 11.80 (-0.20) "
            "| 14.02 (+2.02) |") in table
    band = [line for line in table if line.startswith(("| band_", "| pkg_band_"))]
    assert len(band) == 19


def test_row_of_tt_alone_prints_in_its_column(tmp_path):
    table = band_table(tmp_path)
    assert "| band_supply_current | at most 20 mA | 17.38 (+2.62) |  |  |  |" in table
    assert "| band_function | at least 9 dB | 13.47 (+4.47) |  |  |  |" in table

    table = band_table(tmp_path, drop=("band_function",))
    assert "| band_function | at least 9 dB | not run |  |  |  |" in table


def test_trial_value_outside_the_rows_corners_is_marked(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                        "band_supply_current,tt,17.38154,mA,schematic\n"
                                        "band_supply_current,ss_hot,15.02,mA,schematic\n")
    values = datasheet_plots.read_values(tmp_path / "values.csv", CORNERS, ROWS)
    table = datasheet_plots.figure_table(values, {name: CORNERS[name] for name in ("tt", "ss_hot")}, ROWS)
    assert ("| band_supply_current | at most 20 mA | 17.38 (+2.62) | 15.02 (+4.98, outside the row's corners) |"
            in table.splitlines())


def test_margin_keeps_the_value_decimals_up_to_four_digits():
    limit = ROWS["model_s21_low"]
    assert datasheet_plots.figure_cell(0.008566, limit) == "0.008566 (+0.9914)"
    assert datasheet_plots.figure_cell(-9.989, ROWS["s22_low_stretch"]) == "-9.989 (-0.011)"
    assert datasheet_plots.figure_cell(9.0, ROWS["s21_high"]) == "9.000 (+0.000)"


def test_band_row_short_of_a_corner_fails(tmp_path):
    lines = (CASES / "datasheet_band_values.csv").read_text().splitlines()
    lines.remove("band_nf_high,ss_hot,3.12,dB,configured")
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    values = datasheet_plots.read_values(tmp_path / "values.csv", CORNERS, ROWS)
    with pytest.raises(ValueError, match="band_nf_high at tt, ss_cold, ff_cold but not at ss_hot"):
        datasheet_plots.figure_table(values, CORNERS, ROWS)
