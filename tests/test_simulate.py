import shutil

import pytest

from dewal.simulate import SimulationError, read_corners, read_csv, read_wrdata, run_ngspice, write_csv

from conftest import CASES, ROOT

SIGNALS = ("time", "v(source)", "v(rfout)")
SWEEP_COLUMNS = ("power_dbm", "gain_db", "netlist")


# WRDATA RECORDS
def test_good_record_reads_every_column():
    record = read_wrdata(CASES / "record_good.dat", SIGNALS)
    assert list(record) == list(SIGNALS)
    assert record["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert record["v(source)"][1] == pytest.approx(1.5791367042e-3, rel=1e-12)
    assert record["v(rfout)"][2] == pytest.approx(0.4998, rel=1e-12)


def test_record_names_match_without_case():
    record = read_wrdata(CASES / "record_good.dat", ("TIME", "V(source)", "v(RFOUT)"))
    assert record["v(RFOUT)"][0] == 0.5


@pytest.mark.parametrize("case", ["record_garbled.dat", "record_swapped.dat", "record_short_line.dat",
                                  "record_nan.dat"])
def test_bad_record_fails(case):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / case, SIGNALS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data"):
        read_wrdata(tmp_path / "level.dat", SIGNALS)


def test_header_alone_fails(tmp_path):
    record = tmp_path / "level.dat"
    record.write_text((CASES / "record_good.dat").read_text().splitlines()[0] + "\n")
    with pytest.raises(SimulationError):
        read_wrdata(record, SIGNALS)


# CSV TABLES
def test_good_table_keeps_text_columns():
    rows = read_csv(CASES / "sweep_good.csv", SWEEP_COLUMNS, text=("netlist",))
    assert rows == [
        {"power_dbm": -35.0, "gain_db": 5.84, "netlist": "extracted"},
        {"power_dbm": -19.0, "gain_db": 5.8, "netlist": "extracted"},
    ]


def test_table_round_trip(tmp_path):
    rows = [{"power_dbm": -35.0, "gain_db": 5.8412345678, "netlist": "schematic"}]
    write_csv(tmp_path / "sweep.csv", SWEEP_COLUMNS, rows)
    back = read_csv(tmp_path / "sweep.csv", SWEEP_COLUMNS, text=("netlist",))
    assert back == [{"power_dbm": -35.0, "gain_db": 5.84123, "netlist": "schematic"}]


@pytest.mark.parametrize("case", ["sweep_garbled.csv", "sweep_columns.csv", "sweep_short_row.csv"])
def test_bad_table_fails(case):
    with pytest.raises(SimulationError):
        read_csv(CASES / case, SWEEP_COLUMNS, text=("netlist",))


def test_text_column_not_named_fails():
    with pytest.raises(SimulationError, match="garbled"):
        read_csv(CASES / "sweep_good.csv", SWEEP_COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        read_csv(tmp_path / "tt.csv", SWEEP_COLUMNS)


def test_table_without_rows_fails(tmp_path):
    table = tmp_path / "tt.csv"
    table.write_text(",".join(SWEEP_COLUMNS) + "\n")
    with pytest.raises(SimulationError, match="no rows"):
        read_csv(table, SWEEP_COLUMNS, text=("netlist",))


# CORNERS
def test_locked_corners_read():
    corners = read_corners(ROOT / "signoff" / "dewal.limits.toml")
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_cold"}
    assert corners["ss_hot"]["process"] == "ss"
    assert corners["ss_hot"]["temp"] == 105.0


def test_incomplete_corner_fails():
    with pytest.raises(SimulationError, match="incomplete corner"):
        read_corners(CASES / "corners_incomplete.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_corners(tmp_path / "limits.toml")


# RUNS
def test_stale_record_is_removed_before_a_run(ngspice, tmp_path):
    shutil.copyfile(CASES / "divider_op.sp", tmp_path / "divider_op.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copyfile(CASES / "record_good.dat", tmp_path / "level.dat")
    run_ngspice(tmp_path, "divider_op.sp", records=["level.dat"])
    with pytest.raises(SimulationError, match="no data"):
        read_wrdata(tmp_path / "level.dat", SIGNALS)
