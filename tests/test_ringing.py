import numpy as np
import pytest

from dewal import ringing
from dewal.simulate import SimulationError

KICK_START = 50e-12
KICK_END = 72e-12
STOP = 4e-9


def samples(seed=1):
    """Uneven steps of 1.5 to 3.5 ps, as a solver takes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1.5e-12, 3.5e-12, size=int(STOP / 1.5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= STOP]


def ring(time, frequency, decay, amplitude=20e-3, phase=0.7, baseline=0.0):
    """A sinusoid from the kick's end, decaying with time constant decay (growing if negative)."""
    after = np.clip(time - KICK_END, 0, None)
    values = amplitude * np.exp(-after / decay) * np.sin(2 * np.pi * frequency * after + phase)
    return np.where(time >= KICK_END, values, 0.0) + baseline


def write_record(path, time, values):
    lines = [" time             v(rfout)"]
    lines += [f" {point:.10e}  {value:.10e}" for point, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS
@pytest.mark.parametrize("frequency, decay", [(4.9e9, 0.8e-9), (3.3e9, 0.45e-9), (6.2e9, 1.6e-9)])
def test_damped_ring_reads_back_its_frequency_and_decay(frequency, decay):
    time = samples()
    result = ringing.ringing(time, ring(time, frequency, decay), KICK_START, KICK_END)
    assert result["frequency"] == pytest.approx(frequency, rel=0.02)
    assert result["decay"] == pytest.approx(decay, rel=0.03)
    assert result["rate"] == pytest.approx(-1 / decay, rel=0.03)
    assert result["verdict"] == "decays"


def test_peak_ratio_is_last_over_first():
    time = samples()
    result = ringing.ringing(time, ring(time, 5e9, 1e-9), KICK_START, KICK_END)
    assert result["ratio"] < 0.1
    span = (result["peaks"] - 1) / (2 * 5e9)
    assert result["ratio"] == pytest.approx(np.exp(-span / 1e-9), rel=0.05)


def test_offset_and_slow_drift_leave_the_decay_alone():
    time = samples()
    drift = 2e-3 * np.sin(2 * np.pi * 0.3e9 * time)
    result = ringing.ringing(time, ring(time, 4.9e9, 0.8e-9, baseline=0.4) + drift, KICK_START, KICK_END)
    assert result["frequency"] == pytest.approx(4.9e9, rel=0.02)
    assert result["decay"] == pytest.approx(0.8e-9, rel=0.05)


def test_growing_ring_is_reported_as_growing():
    time = samples()
    result = ringing.ringing(time, ring(time, 5e9, -1.5e-9, amplitude=1e-3), KICK_START, KICK_END)
    assert result["verdict"] == "grows"
    assert result["rate"] == pytest.approx(1 / 1.5e-9, rel=0.03)
    assert result["frequency"] == pytest.approx(5e9, rel=0.02)
    assert result["ratio"] > 1


def test_steady_ring_does_not_decay():
    time = samples()
    result = ringing.ringing(time, ring(time, 5e9, 1e3) * (1 - 1e-3 * time / STOP), KICK_START, KICK_END)
    assert result["verdict"] == "does not decay"


@pytest.mark.parametrize("decay, verdict", [(2.5e-9, "does not decay"), (1.5e-9, "decays")])
def test_slow_decay_is_judged_by_the_peak_ratio(decay, verdict):
    # Over the whole record a 2.5 ns decay leaves 0.26 of the first peak and would pass.
    # Cut to 1.5 ns after the settling time, it leaves 0.59 and must not.
    time = samples()
    short = time <= 1.5e-9 + KICK_END + ringing.SETTLE_S
    result = ringing.ringing(time[short], ring(time[short], 5e9, decay), KICK_START, KICK_END)
    assert result["verdict"] == verdict


# RESPONSE WITHOUT RINGING
def tail(time, decay, amplitude=5e-3, baseline=0.0):
    after = np.clip(time - KICK_END, 0, None)
    return np.where(time >= KICK_END, amplitude * np.exp(-after / decay), 0.0) + baseline


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_without_ringing_reads_back_its_decay(sign):
    time = samples()
    result = ringing.ringing(time, sign * tail(time, 0.4e-9) + 0.2, KICK_START, KICK_END)
    assert result["frequency"] is None
    assert result["decay"] == pytest.approx(0.4e-9, rel=0.03)
    assert result["verdict"] == "decays"


def test_tail_that_grows_is_reported_as_growing():
    time = samples()
    result = ringing.ringing(time, tail(time, -1.2e-9, amplitude=0.1e-3), KICK_START, KICK_END)
    assert result["frequency"] is None
    assert result["rate"] == pytest.approx(1 / 1.2e-9, rel=0.03)
    assert result["verdict"] == "grows"


def test_start_disturbance_before_the_kick_is_not_the_baseline():
    time = samples()
    start = np.where(time > 0, 3e-3 * np.exp(-time / 10e-12), 0.0)
    result = ringing.ringing(time, tail(time, 0.4e-9) + start, KICK_START, KICK_END)
    assert result["decay"] == pytest.approx(0.4e-9, rel=0.03)


def test_ring_that_dies_within_two_periods_is_judged_by_its_departure():
    time = samples()
    values = ring(time, 5e9, 0.06e-9) + tail(time, 0.5e-9, amplitude=3e-3)
    result = ringing.ringing(time, values, KICK_START, KICK_END)
    assert result["frequency"] is None
    assert result["decay"] == pytest.approx(0.5e-9, rel=0.03)
    assert result["verdict"] == "decays"


def test_shift_that_stays_does_not_decay():
    time = samples()
    values = tail(time, 0.3e-9, amplitude=1e-3) + np.where(time >= KICK_END, 2e-3, 0.0)
    result = ringing.ringing(time, values, KICK_START, KICK_END)
    assert result["verdict"] == "does not decay"


# BAD RECORDS
def test_record_reads_back_from_a_file(tmp_path):
    time = samples()
    write_record(tmp_path / "kick.dat", time, ring(time, 4.9e9, 0.8e-9))
    result = ringing.measure(tmp_path / "kick.dat", KICK_START, KICK_END)
    assert result["decay"] == pytest.approx(0.8e-9, rel=0.03)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data"):
        ringing.measure(tmp_path / "kick.dat", KICK_START, KICK_END)


@pytest.mark.parametrize("text", ["", " time             v(rfout)\n"])
def test_empty_record_fails(tmp_path, text):
    (tmp_path / "kick.dat").write_text(text)
    with pytest.raises(SimulationError, match="empty record"):
        ringing.measure(tmp_path / "kick.dat", KICK_START, KICK_END)


def test_garbled_record_fails(tmp_path):
    time = samples()
    write_record(tmp_path / "kick.dat", time, ring(time, 4.9e9, 0.8e-9))
    lines = (tmp_path / "kick.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "kick.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="garbled line"):
        ringing.measure(tmp_path / "kick.dat", KICK_START, KICK_END)


def test_record_of_another_signal_fails(tmp_path):
    time = samples()
    write_record(tmp_path / "kick.dat", time, ring(time, 4.9e9, 0.8e-9))
    text = (tmp_path / "kick.dat").read_text().replace("v(rfout)", "v(rfin)", 1)
    (tmp_path / "kick.dat").write_text(text)
    with pytest.raises(SimulationError, match="unexpected columns"):
        ringing.measure(tmp_path / "kick.dat", KICK_START, KICK_END)


def test_record_that_ends_at_the_kick_fails():
    time = samples()
    short = time < KICK_END + ringing.SETTLE_S
    with pytest.raises(ValueError, match="ends before"):
        ringing.ringing(time[short], ring(time[short], 4.9e9, 0.8e-9), KICK_START, KICK_END)


def test_flat_record_fails():
    time = samples()
    with pytest.raises(ValueError, match="no response"):
        ringing.ringing(time, np.zeros_like(time), KICK_START, KICK_END)


def test_record_without_a_sample_before_the_kick_fails():
    time = samples()
    late = time > KICK_START
    with pytest.raises(ValueError, match="no sample before the kick"):
        ringing.ringing(time[late], ring(time[late], 4.9e9, 0.8e-9), KICK_START, KICK_END)


def test_departure_that_vanishes_at_once_fails():
    time = samples()
    values = tail(time, 0.02e-9, amplitude=10e-3)
    values[time > KICK_END + ringing.SETTLE_S + 0.1e-9] = 0
    with pytest.raises(ValueError, match="too fast to fit"):
        ringing.ringing(time, values, KICK_START, KICK_END)


def test_time_running_backwards_fails():
    time = samples()
    values = ring(time, 4.9e9, 0.8e-9)
    time[300], time[301] = time[301], time[300]
    with pytest.raises(ValueError, match="does not increase"):
        ringing.ringing(time, values, KICK_START, KICK_END)
