import sys

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="top"):
    """A one-cell GDS of (layer, datatype, x0, y0, x1, y1) rectangles."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, datatype, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


# LU.b
def test_tie_at_exactly_twenty_um_is_met(tmp_path):
    cell = rules.top_cell(write(tmp_path, [(1, 0, 0, 0, 1, 1), (1, 0, 21, 0, 22, 1), (14, 0, 21, 0, 22, 1)]))
    assert rules.tie_distance(cell) == pytest.approx(21.0, abs=0.01)
    cell = rules.top_cell(write(tmp_path, [(1, 0, 0, 0, 1, 1), (1, 0, 20, 0, 21, 1), (14, 0, 20, 0, 21, 1)]))
    assert rules.tie_distance(cell) == pytest.approx(20.0, abs=0.01)
    lines, kept = rules.report(write(tmp_path, [(1, 0, 0, 0, 1, 1), (1, 0, 20, 0, 21, 1), (14, 0, 20, 0, 21, 1)]))
    assert kept and "met" in lines[0]


def test_tie_at_twenty_one_um_is_missed(tmp_path):
    lines, kept = rules.report(write(tmp_path, [(1, 0, 0, 0, 1, 1), (1, 0, 21, 0, 22, 1), (14, 0, 21, 0, 22, 1)]))
    assert not kept and "missed" in lines[0]


def test_far_corner_counts_not_the_near_edge(tmp_path):
    # A 30 um N+ strip touching its tie on one end is 30 um away at the other.
    cell = rules.top_cell(write(tmp_path, [(1, 0, 0, 0, 30, 1), (1, 0, 30, 0, 31, 1), (14, 0, 30, 0, 31, 1)]))
    assert rules.tie_distance(cell) == pytest.approx(30.0, abs=0.01)


def test_active_in_a_well_is_not_n_plus(tmp_path):
    cell = rules.top_cell(write(tmp_path, [(1, 0, 0, 0, 1, 1), (31, 0, -1, -1, 2, 2), (1, 0, 50, 0, 51, 1), (14, 0, 50, 0, 51, 1)]))
    assert rules.tie_distance(cell) is None


def test_n_plus_with_no_tie_is_infinite(tmp_path):
    cell = rules.top_cell(write(tmp_path, [(1, 0, 0, 0, 1, 1)]))
    assert rules.tie_distance(cell) == float("inf")


# WIDE LINES
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_wide_beside_narrow_in_both_orders(tmp_path, wide_first):
    wide, narrow = (8, 0, 0, 0, 0.5, 5), (8, 0, 0.71, 0, 0.87, 5)
    if not wide_first:  # the narrow line on the left and listed first
        wide, narrow = (8, 0, 0.37, 0, 0.87, 5), (8, 0, 0, 0, 0.16, 5)
    cell = rules.top_cell(write(tmp_path, [wide, narrow] if wide_first else [narrow, wide]))
    count, space = rules.wide_space(cell, rules.WIDE[0])
    assert count == 1
    assert space == pytest.approx(0.21, abs=1e-6)
    lines, kept = rules.report(write(tmp_path, [wide, narrow]))
    assert not kept and any(line.startswith("Metal1") and "missed" in line for line in lines)


def test_two_narrow_lines_have_no_wide_space(tmp_path):
    cell = rules.top_cell(write(tmp_path, [(8, 0, 0, 0, 0.3, 5), (8, 0, 0.48, 0, 0.78, 5)]))
    assert rules.wide_space(cell, rules.WIDE[0]) == (0, None)


def test_metal2_run_under_one_um_is_not_counted(tmp_path):
    rule = next(rule for rule in rules.WIDE if rule.layer == "Metal2" and rule.width < 1)
    short = rules.top_cell(write(tmp_path, [(10, 0, 0, 0, 0.9, 0.9), (10, 0, 1.13, 0, 1.33, 0.9)]))
    assert rules.wide_space(short, rule) == (0, None)
    long = rules.top_cell(write(tmp_path, [(10, 0, 0, 0, 0.9, 3), (10, 0, 1.13, 0, 1.33, 3)]))
    count, space = rules.wide_space(long, rule)
    assert count == 1 and space == pytest.approx(0.23, abs=1e-6)


def test_metal3_ten_um_tier(tmp_path):
    rule = next(rule for rule in rules.WIDE if rule.layer == "Metal3" and rule.width == 10)
    cell = rules.top_cell(write(tmp_path, [(30, 0, 0, 0, 12, 12), (30, 0, 12.5, 0, 12.7, 12)]))
    count, space = rules.wide_space(cell, rule)
    assert count == 1 and space == pytest.approx(0.5, abs=1e-6)


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.Unreadable):
        rules.top_cell(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rules.main([str(path)]) == 2


def test_named_cell_must_exist(tmp_path):
    with pytest.raises(rules.Unreadable):
        rules.top_cell(write(tmp_path, [(8, 0, 0, 0, 1, 1)]), "dewal_core")


def test_metal2_end_facing_a_long_strip_is_not_a_run(tmp_path):
    # The wide stub's 1 um end faces the strip: a parallel run of 1 um, not above it.
    rule = next(rule for rule in rules.WIDE if rule.layer == "Metal2" and rule.width < 1)
    cell = rules.top_cell(write(tmp_path, [(10, 0, -3, 3.5, 0.96, 4.5), (10, 0, 1.19, 3.9, 5.09, 4.1)]))
    assert rules.wide_space(cell, rule) == (1, None)

    # A 1.2 um end facing an upright bar is a run above 1 um.
    cell = rules.top_cell(write(tmp_path, [(10, 0, -3, 3.4, 0.96, 4.6), (10, 0, 1.19, 2.0, 1.39, 6.0)]))
    count, space = rules.wide_space(cell, rule)
    assert count == 1 and space == pytest.approx(0.23, abs=1e-6)


def test_abutting_shapes_are_one_piece(tmp_path):
    cell = rules.top_cell(write(tmp_path, [(8, 0, 0, 0, 4, 1.4), (8, 0, 1, -4, 1.16, 0), (8, 0, 2, -4, 2.16, 0)]))
    assert rules.wide_space(cell, rules.WIDE[0]) == (1, None)
