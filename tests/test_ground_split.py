import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, grid, unilateral, write_touchstone
from dewal.errors import InputError

sys.path.insert(0, str(ROOT / "design"))
import ground_split  # noqa: E402
from ground_split import GroundSplitError  # noqa: E402

BYPASS = (36.5e-6, 36.5e-6)


def classified(name):
    core = ground_split.read_core(CASES / name)
    counts = ground_split.classify(core, BYPASS)
    return core, counts


def nodes_of(lines, name):
    return next(line.split() for line in lines if line.split()[0] == name)[1:]


# CLASSIFICATION
def test_every_ground_terminal_has_its_group():
    _, counts = classified("ground_split_core.spice")
    assert counts == {
        "sink": 2, "sink_bypass": 1, "vbn_reference": 2, "vsf_reference": 1, "range_switch": 2,
        "input_reference": 2, "bias_generator": 2, "body_m1": 1, "body_m2": 1, "body_m3": 1, "body_m4": 2,
        "body_other": 7, "wire": 1, "tie_dummy": 4,
    }


def test_bypass_told_from_the_bias_capacitor_by_size():
    core, _ = classified("ground_split_core.spice")
    groups = {element.name: element.groups for element in core.elements}
    assert groups["X5"] == {1: "sink_bypass"}
    assert groups["X6"] == {1: "vbn_reference"}
    swapped = ground_split.read_core(CASES / "ground_split_core.spice")
    ground_split.classify(swapped, (36e-6, 36e-6))
    groups = {element.name: element.groups for element in swapped.elements}
    assert groups["X5"] == {1: "vbn_reference"}
    assert groups["X6"] == {1: "sink_bypass"}
    unmatched = ground_split.read_core(CASES / "ground_split_core.spice")
    with pytest.raises(GroundSplitError, match="no sink_bypass"):
        ground_split.classify(unmatched, (40e-6, 40e-6))


def test_two_capacitors_of_the_bypass_size_fail(tmp_path):
    path = tmp_path / "core.spice"
    text = (CASES / "ground_split_core.spice").read_text()
    path.write_text(text.replace("X6 vbn vss cap_cmim l=36u w=36u", "X6 vbn vss cap_cmim l=36.5u w=36.5u"))
    with pytest.raises(GroundSplitError, match="2 capacitors on vbn match C_bn"):
        ground_split.classify(ground_split.read_core(path), BYPASS)


def test_bypass_size_read_from_the_buffer_schematic():
    assert ground_split.buffer_bypass_size(ROOT / "ip") == pytest.approx(BYPASS)


# REWRITING
def test_split_moves_sources_and_keeps_bodies_and_dummy_on_the_tie_ground():
    core, _ = classified("ground_split_core.spice")
    lines, ports = ground_split.rewrite_core(core, ground_split.CASES[6].plan())
    assert ports == ["vdd", "rfin", "lg_in", "g1", "s1", "ld", "rfout", "lowg", "gnd_buffer", "gnd_tie"]
    assert lines[0] == ".subckt dewal_core_grounds " + " ".join(ports)
    assert nodes_of(lines, "X0")[:4] == ["xinput_d1", "g1", "s1", "gnd_tie"]
    assert nodes_of(lines, "X3")[:4] == ["xbuffer_s3", "vbn", "gnd_buffer", "gnd_tie"]
    assert nodes_of(lines, "X4")[:4] == ["gnd_buffer", "vbn", "xbuffer_s3", "gnd_tie"]
    assert nodes_of(lines, "X5")[:2] == ["vbn", "gnd_buffer"]
    assert nodes_of(lines, "X10")[:3] == ["gnd_buffer", "xrange_fb", "gnd_tie"]
    assert nodes_of(lines, "X11")[:4] == ["xinput_r1", "vb1", "gnd_tie", "gnd_tie"]
    assert nodes_of(lines, "X15")[:4] == ["gnd_tie"] * 4
    assert nodes_of(lines, "X15")[4:] == ["sg13_lv_nmos", "ad=1.36p", "pd=8.68u", "as=1.41848n", "ps=2.78075m",
                                          "w=4u", "l=0.13u", "pre_layout=0"]
    assert nodes_of(lines, "Cw0") == ["d2", "gnd_tie", "2.4e-14"]
    assert nodes_of(lines, "Rfloat0") == ["net_1", "0", "1e15"]
    assert not any("vss" in line.split()[1:] for line in lines)


def test_buffer_split_alone_leaves_the_references():
    core, _ = classified("ground_split_core.spice")
    lines, _ = ground_split.rewrite_core(core, ground_split.CASES[4].plan())
    assert nodes_of(lines, "X3")[2] == "gnd_buffer"
    assert nodes_of(lines, "X5")[1] == "gnd_buffer"
    assert nodes_of(lines, "X6")[1] == "gnd_tie"
    assert nodes_of(lines, "X7")[2] == "gnd_tie"
    assert nodes_of(lines, "X9")[2] == "gnd_tie"


def test_tie_groups_cannot_part():
    core, _ = classified("ground_split_core.spice")
    plan = ground_split.CASES[6].plan()
    plan["body_m4"] = "buffer"
    with pytest.raises(GroundSplitError, match="substrate-tie"):
        ground_split.rewrite_core(core, plan)
    del plan["body_m4"]
    with pytest.raises(GroundSplitError, match="lacks"):
        ground_split.rewrite_core(core, plan)


def test_macro_keeps_coils_and_moves_the_output_pad():
    core, _ = classified("ground_split_core.spice")
    case = ground_split.CASES[10]
    _, ports = ground_split.rewrite_core(core, case.plan())
    lines, pins = ground_split.rewrite_macro(ROOT / "ip", ports, case.plan(), case.pads())
    assert pins == ["RFIN", "RFOUT", "VDD", "VSS_RF", "LOWG", "BAND", "gnd_buffer", "gnd_tie"]
    assert nodes_of(lines, "Xcore") == ["VDD", "RFIN", "lg_in", "g1", "s1", "ld", "RFOUT", "LOWG", "gnd_buffer",
                                        "gnd_tie", "dewal_core_grounds"]
    assert nodes_of(lines, "XCpad_in") == ["RFIN", "gnd_tie", "cparasitic", "c=150f"]
    assert nodes_of(lines, "XCpad_out") == ["RFOUT", "gnd_buffer", "cparasitic", "c=150f"]
    macro = [line.split(";")[0] for line in (ROOT / "ip" / "dewal.spice").read_text().splitlines() if line.strip()]
    for coil in ("XLg", "XLs", "XLload"):
        assert nodes_of(lines, coil) == nodes_of(macro, coil), coil
    assert nodes_of(lines, "XLs")[:3] == ["s1", "VSS_RF", "ind_q10"]


# A CORE WITH THE BUFFER'S OWN PIN
def test_buffer_pin_takes_the_buffer_ground():
    core, counts = classified("ground_split_buffer_pin.spice")
    assert counts["sink"] == 0 and counts["sink_bypass"] == 0
    assert counts["vbn_reference"] == 2 and counts["tie_dummy"] == 4 and counts["body_other"] == 2
    for number, ground in ((6, "gnd_buffer"), (2, "gnd_tie")):
        plan = ground_split.CASES[number].plan()
        lines, ports = ground_split.rewrite_core(core, plan)
        assert ports[8] == "vss_buf"
        assert nodes_of(lines, "X3")[2:4] == ["vss_buf", "gnd_tie"]
        macro, _ = ground_split.rewrite_macro(ROOT / "ip", ports, plan, ground_split.CASES[number].pads())
        assert nodes_of(macro, "Xcore")[8] == ground


def test_buffer_pin_core_with_the_sink_still_on_vss_fails(tmp_path):
    path = tmp_path / "core.spice"
    text = (CASES / "ground_split_buffer_pin.spice").read_text()
    path.write_text(text.replace("xbuffer_s3 vbn vss_buf vss", "xbuffer_s3 vbn vss vss"))
    with pytest.raises(GroundSplitError, match="sink terminals still on vss"):
        ground_split.classify(ground_split.read_core(path), BYPASS)


def test_buffer_pin_core_without_decoupling_fails(tmp_path):
    path = tmp_path / "core.spice"
    text = (CASES / "ground_split_buffer_pin.spice").read_text()
    path.write_text(text.replace("X20 vdd vss_buf", "X20 vdd xdecap_m"))
    with pytest.raises(GroundSplitError, match="decoupling"):
        ground_split.classify(ground_split.read_core(path), BYPASS)


# A CORE WITH THE BAND PIN
def test_band_block_grounds_go_with_the_range_switch():
    core, counts = classified("ground_split_band_pin.spice")
    assert counts["range_switch"] == 5 and counts["body_other"] == 8
    plan = ground_split.CASES[6].plan()
    lines, ports = ground_split.rewrite_core(core, plan)
    assert ports[8:] == ["vss_buf", "band", "gnd_buffer", "gnd_tie"]
    assert nodes_of(lines, "X30")[:4] == ["xband_band_b", "band", "gnd_buffer", "gnd_tie"]
    assert nodes_of(lines, "X32")[:4] == ["xband_xr", "xband_bon", "vss_buf", "gnd_tie"]
    assert nodes_of(lines, "X34")[:3] == ["fb", "gnd_buffer", "gnd_tie"]


def test_band_pin_reaches_the_macro_pin():
    core, _ = classified("ground_split_band_pin.spice")
    case = ground_split.CASES[6]
    _, ports = ground_split.rewrite_core(core, case.plan())
    lines, pins = ground_split.rewrite_macro(ROOT / "ip", ports, case.plan(), case.pads())
    assert pins == ["RFIN", "RFOUT", "VDD", "VSS_RF", "LOWG", "BAND", "gnd_buffer", "gnd_tie"]
    assert nodes_of(lines, "Xcore") == ["VDD", "RFIN", "lg_in", "g1", "s1", "ld", "RFOUT", "LOWG", "gnd_buffer",
                                        "BAND", "gnd_buffer", "gnd_tie", "dewal_core_grounds"]


# BAD INPUTS
def test_element_of_no_group_fails():
    with pytest.raises(GroundSplitError, match="no ground group for X9"):
        classified("ground_split_unknown.spice")


def test_unknown_element_fails(tmp_path):
    path = tmp_path / "core.spice"
    text = (CASES / "ground_split_core.spice").read_text()
    path.write_text(text.replace("Cw1 d2 g1 7.0e-16", "L1 d2 g1 1n"))
    with pytest.raises(GroundSplitError, match="unknown element"):
        ground_split.read_core(path)


def test_missing_subckt_fails():
    with pytest.raises(GroundSplitError, match="expected one .subckt dewal_core"):
        ground_split.read_core(CASES / "ground_split_no_subckt.spice")


def test_missing_core_fails(tmp_path):
    with pytest.raises(GroundSplitError, match="no extracted core"):
        ground_split.read_core(tmp_path / "none.spice")


# FIGURES
def peak(centre_ghz, top_db):
    # 10 MHz wide, so a 50 MHz grid that misses the centre misses the peak
    return lambda f: -10 + (top_db + 10) * np.exp(-(((f - centre_ghz) / 0.01) ** 2))


HIGH = (lambda f: 14 - 0.5 * (f - 4) ** 2, lambda f: -13 - 2 * abs(f - 5), peak(4.02, -1.0))
LOW = (lambda f: 4 - 0.1 * (f - 4) ** 2, lambda f: -10 - abs(f - 5), peak(12.05, -2.0))


def write_ranges(folder, swapped=False, band_step_ghz=0.02):
    high, low = (LOW, HIGH) if swapped else (HIGH, LOW)
    for suffix, functions in (("hi", high), ("lo", low)):
        wide = grid(0.1, 20.0)
        band = grid(3.1, 5.0, band_step_ghz)
        write_touchstone(folder / f"wide_{suffix}.s2p", wide, unilateral(wide, *functions))
        write_touchstone(folder / f"band_{suffix}.s2p", band, unilateral(band, *functions))


def test_figures_known_answer(tmp_path):
    write_ranges(tmp_path)
    figures = ground_split.measure(tmp_path)
    assert figures["s21_hi_min_db"] == pytest.approx(13.5, abs=1e-9)
    assert figures["s11_hi_max_db"] == pytest.approx(-13.0, abs=1e-9)
    assert figures["s11_lo_max_db"] == pytest.approx(-10.0, abs=1e-9)
    assert figures["step_4g_db"] == pytest.approx(10.0, abs=1e-9)
    # The high range's dip lies on the band sweep alone, the low range's on the wide sweep alone
    assert figures["mu_hi_min"] == pytest.approx(10 ** (1 / 20), rel=1e-9)
    assert figures["mu_hi_min_ghz"] == pytest.approx(4.02, abs=1e-9)
    assert figures["mu_lo_min"] == pytest.approx(10 ** (2 / 20), rel=1e-9)
    assert figures["mu_lo_min_ghz"] == pytest.approx(12.05, abs=1e-9)
    assert figures["mup_hi_min"] == pytest.approx(10 ** (13 / 20), rel=1e-9)


def test_figures_follow_their_ranges_when_swapped(tmp_path):
    write_ranges(tmp_path, swapped=True)
    figures = ground_split.measure(tmp_path)
    assert figures["s21_hi_min_db"] == pytest.approx(3.9, abs=1e-9)
    assert figures["s11_hi_max_db"] == pytest.approx(-10.0, abs=1e-9)
    assert figures["s11_lo_max_db"] == pytest.approx(-13.0, abs=1e-9)
    assert figures["step_4g_db"] == pytest.approx(-10.0, abs=1e-9)
    assert figures["mu_hi_min"] == pytest.approx(10 ** (2 / 20), rel=1e-9)
    assert figures["mu_hi_min_ghz"] == pytest.approx(12.05, abs=1e-9)
    assert figures["mu_lo_min"] == pytest.approx(10 ** (1 / 20), rel=1e-9)
    assert figures["mu_lo_min_ghz"] == pytest.approx(4.02, abs=1e-9)


def test_missing_record_fails(tmp_path):
    write_ranges(tmp_path)
    (tmp_path / "band_lo.s2p").unlink()
    with pytest.raises(InputError, match="no such file"):
        ground_split.measure(tmp_path)


def test_coarse_band_sweep_fails(tmp_path):
    write_ranges(tmp_path, band_step_ghz=0.05)
    with pytest.raises(GroundSplitError, match="apart"):
        ground_split.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_ranges(tmp_path)
    path = tmp_path / "wide_hi.s2p"
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(InputError):
        ground_split.measure(tmp_path)


def test_deck_has_the_case_leads():
    case = ground_split.CASES[8]
    corner = {"process": "ss", "vdd": 1.08, "temp": 105, "res": "wcs", "cap": "wcs"}
    text = ground_split.deck(case, "ss_hot", corner, Path("/models"), "core.spice", False,
                             ["RFIN", "RFOUT", "VDD", "VSS_RF", "LOWG", "BAND", "gnd_buffer", "gnd_tie"])
    lines = text.splitlines()
    assert "Lgnd_tie gnd_tie gnd_tie_lead 1e-10" in lines
    assert "Rgnd_tie gnd_tie_lead 0 0.0166667" in lines
    assert "Lgnd_buffer gnd_buffer gnd_buffer_lead 3e-10" in lines
    assert "Cdecouple VDD gnd_buffer 3e-11" in lines
    assert "Lsupply supply supply_lead 1e-09" in lines
    assert "Xdut RFIN RFOUT VDD 0 LOWG BAND gnd_buffer gnd_tie dewal_grounds" in lines
    assert "Vband band_drive 0 {band_on*vdd}" in lines and ".param band_on=0" in lines
    assert sum(line.startswith("wrs2p") for line in lines) == 4


def test_core_with_its_own_decoupling_gets_no_external_capacitor():
    corner = {"process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"}
    pins = ["RFIN", "RFOUT", "VDD", "VSS_RF", "LOWG", "BAND", "gnd_buffer", "gnd_tie"]
    for number in (3, 6):
        case = ground_split.CASES[number]
        without = ground_split.deck(case, "ff_cold", corner, Path("/models"), "core.spice", False, pins)
        with_pin = ground_split.deck(case, "ff_cold", corner, Path("/models"), "core.spice", True, pins)
        assert "Cdecouple" in without
        assert "Cdecouple" not in with_pin
