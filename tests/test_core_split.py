import pytest

from dewal.core_split import SplitError, split_core

CASE = "tests/cases/core_split.spice"


def nodes_of(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    return line.split()[1:]


def test_buffer_side_of_d2_moves_to_d2b():
    lines = split_core(CASE)
    assert lines[0].split()[-2:] == ["d2s", "d2b"]
    assert nodes_of(lines, "X1")[:2] == ["d2b", "xbuffer_g3"]
    assert nodes_of(lines, "Cw1")[:2] == ["xbuffer_g3", "d2b"]
    assert nodes_of(lines, "Cw2")[:2] == ["d2b", "xbuffer_bo"]


def test_stage_side_of_d2_stays_on_d2s():
    lines = split_core(CASE)
    assert nodes_of(lines, "X0")[:4] == ["d2s", "vcas", "xinput_d1", "vss"]
    assert nodes_of(lines, "X6")[:3] == ["d2s", "ld", "vss"]
    assert nodes_of(lines, "Cw0") == ["d2s", "g1", "7.0e-16"]


def test_band_resonator_stays_with_the_stage():
    lines = split_core(CASE)
    assert lines[0].split()[2:-2] == "vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf band".split()
    assert nodes_of(lines, "X8")[:2] == ["d2s", "xband_xr"]


def test_parameters_and_other_nets_kept():
    lines = split_core(CASE)
    assert nodes_of(lines, "X4") == ["vdd", "xbuffer_g3s", "xbuffer_s3", "vss", "sg13_lv_nmos", "w=5u",
                                     "l=0.13u", "rfmode=1"]
    assert nodes_of(lines, "Rfloat0") == ["net_1", "0", "1e15"]
    assert sum(line.split()[0][0] in "XCR" for line in lines) == 13


def test_missing_buffer_net_fails(tmp_path):
    text = open(CASE).read().replace("xbuffer_s3", "xbuffer_sx")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(SplitError, match="xbuffer_s3"):
        split_core(path)


def test_changed_ports_fail(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(open(CASE).read().replace("rfout lowg vss_buf band\n", "lowg rfout vss_buf band\n", 1))
    with pytest.raises(SplitError, match="ports"):
        split_core(path)


def test_core_without_vss_buf_fails(tmp_path):
    # An extraction from before the buffer's own ground pin
    path = tmp_path / "core.spice"
    path.write_text(open(CASE).read().replace(" vss_buf band\n", " band\n", 1))
    with pytest.raises(SplitError, match="ports"):
        split_core(path)


def test_core_without_band_fails(tmp_path):
    # An extraction from before the BAND pin
    path = tmp_path / "core.spice"
    path.write_text(open(CASE).read().replace(" vss_buf band\n", " vss_buf\n", 1))
    with pytest.raises(SplitError, match="ports"):
        split_core(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        split_core(tmp_path / "none.spice")
