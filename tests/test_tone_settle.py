import cmath
import math
import sys
from pathlib import Path

import pytest

from dewal.simulate import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import tone_sweep  # noqa: E402

FIT_BELOW_DBM = -19.0
POWERS_DBM = (-40.0, -30.0, -22.0, -19.0, -10.0, -4.0)

# One decay per signal, turned a little in phase, as the gate bias and the coupling
# capacitors give
DECAY = {"out": cmath.rect(0.83, 0.04), "vgs": cmath.rect(0.78, -0.05), "d2": cmath.rect(0.86, 0.02)}


def settled(power_dbm):
    """Known settled ratios, compressing and turning with drive."""
    squeeze = 1 - 0.02 * 10 ** ((power_dbm + 10) / 10)
    return {
        "out": 0.98 * squeeze * cmath.rect(1, math.radians(-150 + 0.3 * (power_dbm + 40))),
        "vgs": 1.7 * cmath.rect(1, math.radians(-80)) * (1 + 0.01 * squeeze),
        "d2": 5.2 * squeeze * cmath.rect(1, math.radians(95)),
    }


def offset(power_dbm):
    """Distance from the settled value in the first of the three windows, different at every level."""
    scale = 0.003 + 0.001 * (power_dbm + 40) / 10
    return {"out": scale * cmath.rect(1, 0.7), "vgs": -2 * scale * 1j, "d2": 4 * scale * cmath.rect(1, -2.1)}


def level(power_dbm, decay=DECAY):
    target, start = settled(power_dbm), offset(power_dbm)
    windows = [{key: target[key] + start[key] * decay[key] ** index for key in target} for index in range(3)]
    return {"power_dbm": power_dbm, "windows": windows}


def sweep(decay=DECAY):
    return [level(power, decay) for power in POWERS_DBM]


def settle(levels):
    return tone_sweep.settle(levels, FIT_BELOW_DBM)


# KNOWN ANSWERS
def test_settled_values_are_recovered():
    levels = sweep()
    decay = settle(levels)
    for key in DECAY:
        assert decay[key] == pytest.approx(DECAY[key], rel=1e-9)
    for entry in levels:
        target = settled(entry["power_dbm"])
        for key in DECAY:
            assert abs(entry["ratio"][key] - target[key]) < 1e-9 * abs(target[key])
        assert entry["gain_db"] == pytest.approx(20 * math.log10(2 * abs(target["out"])), abs=1e-9)
        assert entry["phase_deg"] == pytest.approx(math.degrees(cmath.phase(target["out"])), abs=1e-7)


def test_last_window_alone_is_not_the_answer():
    # The case must be able to tell a wrong extrapolation from a right one.
    for entry in sweep():
        target = settled(entry["power_dbm"])
        miss = abs(entry["windows"][2]["out"] - target["out"]) / abs(target["out"])
        assert miss > 1e-3


def test_large_levels_take_the_small_levels_decay():
    # Above the fit the drive changes the decay, and the sweep still applies the
    # ratio found over the small levels, so the large levels land off their target
    # by exactly the known amount.
    levels = [level(power, DECAY if power <= FIT_BELOW_DBM else {key: 0.6 for key in DECAY})
              for power in POWERS_DBM]
    decay = settle(levels)
    assert decay["out"] == pytest.approx(DECAY["out"], rel=1e-9)
    for entry in levels:
        last, before = entry["windows"][2]["out"], entry["windows"][1]["out"]
        expected = last + (last - before) * DECAY["out"] / (1 - DECAY["out"])
        assert abs(entry["ratio"]["out"] - expected) < 1e-12
        if entry["power_dbm"] > FIT_BELOW_DBM:
            assert abs(expected - settled(entry["power_dbm"])["out"]) > 1e-4


def test_slow_decay_is_accepted():
    slow = {key: 0.94 for key in DECAY}
    levels = sweep(slow)
    settle(levels)
    for entry in levels:
        assert entry["ratio"]["d2"] == pytest.approx(settled(entry["power_dbm"])["d2"], rel=1e-9)


# RUNS THAT MUST FAIL
def test_no_settling_fails():
    levels = sweep()
    for entry in levels:
        entry["windows"] = [dict(entry["windows"][2]) for _ in range(3)]
    with pytest.raises(SimulationError, match="no settling"):
        settle(levels)


@pytest.mark.parametrize("ratio", [
    1.15,  # still growing
    0.98,  # too slow to extrapolate over three windows
    -0.5,  # ringing from window to window
    0.01,  # settled within a window, the differences are noise
    cmath.rect(0.8, 0.5),  # turning faster than a decay of the bias can
])
def test_no_single_decay_fails(ratio):
    decay = dict(DECAY, vgs=ratio)
    with pytest.raises(SimulationError, match="no single decay"):
        settle(sweep(decay))


def test_levels_that_disagree_fail():
    # Two small levels decaying at opposite signs leave no common ratio.
    levels = sweep()
    levels[0] = level(-40.0, dict(DECAY, out=-0.8))
    levels[1] = level(-30.0, dict(DECAY, out=-0.8))
    levels[2] = level(-22.0, dict(DECAY, out=0.3))
    with pytest.raises(SimulationError, match="no single decay"):
        settle(levels)


def test_no_small_level_fails():
    levels = [level(power) for power in POWERS_DBM if power > FIT_BELOW_DBM]
    with pytest.raises(SimulationError):
        settle(levels)
