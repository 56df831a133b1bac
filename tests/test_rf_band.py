import numpy as np
import pytest

from dewal import band_max, band_min, value_at
from dewal.band import band_min_at

FREQUENCY = np.array([2.0, 3.1, 4.0, 5.0, 6.0]) * 1e9


# UNEQUAL PAIRS IN BOTH ORDERS
@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_pair_worst_in_both_orders(values):
    frequency = [3.1e9, 5e9]
    assert band_min(frequency, values, 3.1e9, 5e9) == 1.0
    assert band_max(frequency, values, 3.1e9, 5e9) == 3.0


@pytest.mark.parametrize("inside", [[10.0, 12.0, 11.0], [11.0, 12.0, 10.0]])
def test_worst_ignores_points_outside_band(inside):
    values = [0.0] + inside + [20.0]
    assert band_min(FREQUENCY, values, 3.1e9, 5e9) == 10.0
    assert band_max(FREQUENCY, values, 3.1e9, 5e9) == 12.0


def test_band_edges_are_interpolated():
    frequency = np.array([3.0, 3.2, 4.9, 5.1]) * 1e9
    values = [0.0, 10.0, 10.0, 20.0]
    assert band_min(frequency, values, 3.1e9, 5e9) == pytest.approx(5.0)
    assert band_max(frequency, values, 3.1e9, 5e9) == pytest.approx(15.0)


def test_band_beyond_data_fails():
    with pytest.raises(ValueError, match="does not span"):
        band_min(FREQUENCY, np.zeros(5), 1e9, 5e9)
    with pytest.raises(ValueError, match="does not span"):
        band_max(FREQUENCY, np.zeros(5), 3.1e9, 7e9)


def test_non_finite_value_in_band_fails():
    with pytest.raises(ValueError, match="non-finite"):
        band_max(FREQUENCY, [0, 1, np.nan, 1, 0], 3.1e9, 5e9)


# SPOT VALUE
def test_value_between_points_is_interpolated():
    frequency = np.array([3.95, 4.05]) * 1e9
    assert value_at(frequency, [10.0, 12.0], 4e9) == pytest.approx(11.0)
    assert value_at(frequency, [12.0, 10.0], 4e9) == pytest.approx(11.0)


def test_value_on_a_point_is_exact():
    assert value_at(FREQUENCY, [0, 1, 2, 3, 4], 4e9, max_step=1e6) == 2.0


def test_sparse_points_are_refused():
    with pytest.raises(ValueError, match="1 GHz apart"):
        value_at([3.5e9, 4.5e9], [0.0, 1.0], 4e9, max_step=0.25e9)


def test_value_outside_data_fails():
    with pytest.raises(ValueError, match="does not span"):
        value_at(FREQUENCY, np.zeros(5), 7e9)


# WHERE THE LOWEST LIES
@pytest.mark.parametrize("values, expected", [([3.0, 1.0, 2.0], (1.0, 4e9)), ([1.0, 3.0, 2.0], (1.0, 3.1e9))])
def test_lowest_value_and_its_frequency(values, expected):
    frequency = np.array([3.1, 4.0, 5.0]) * 1e9
    assert band_min_at(frequency, values, 3.1e9, 5e9) == expected


def test_lowest_at_an_interpolated_edge():
    frequency = np.array([3.0, 3.2, 5.1]) * 1e9
    assert band_min_at(frequency, [0.0, 10.0, 20.0], 3.1e9, 5e9) == (pytest.approx(5.0), 3.1e9)
