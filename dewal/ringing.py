import numpy as np

from dewal.simulate import read_wrdata

# The kick's own fast modes die within about 0.1 ns, and their extremes would spoil
# the envelope, so the first peak counts this long after the kick has ended.
SETTLE_S = 0.25e-9
HYSTERESIS = 0.01  # of the largest swing, so that solver noise makes no extreme
MIN_EXTREMES = 5
WINDOW_S = 0.25e-9  # envelope window of a response that does not ring
DECAY_RATIO = 0.5  # the last peak may be at most this fraction of the first
SIGNAL = "v(rfout)"


def extremes(time, values, hysteresis):
    """Indices of alternating maxima and minima.

    An extreme counts once the signal has turned back from it by more than hysteresis,
    so the record's last sample is never one.
    """
    found = []
    candidate = 0
    rising = None
    for index in range(1, len(values)):
        value = values[index]
        if rising is None:
            if abs(value - values[candidate]) > hysteresis:
                rising = value > values[candidate]
                candidate = index
            continue
        if (value > values[candidate]) == rising and value != values[candidate]:
            candidate = index
        elif abs(value - values[candidate]) > hysteresis:
            found.append(candidate)
            rising = not rising
            candidate = index
    return found


def vertex(time, values, index):
    """Time and value of the parabola through an extreme and its neighbours."""
    if index == 0 or index == len(values) - 1:
        return time[index], values[index]
    times = time[index - 1:index + 2]
    shift = times - time[index]
    curve = np.polyfit(shift, values[index - 1:index + 2], 2)
    if curve[0] == 0:
        return time[index], values[index]
    offset = -curve[1] / (2 * curve[0])
    if not shift[0] <= offset <= shift[2]:
        return time[index], values[index]
    return time[index] + offset, float(np.polyval(curve, offset))


def swing_peaks(extreme_points):
    """Half the swing between neighbouring extremes, at their midpoint.

    The half swing follows a slow shift of the baseline, which a peak read from a fixed
    level would not.
    """
    times = np.array([point[0] for point in extreme_points])
    levels = np.array([point[1] for point in extreme_points])
    return (times[1:] + times[:-1]) / 2, np.abs(np.diff(levels)) / 2


def window_peaks(time, values, baseline):
    """The largest departure from the operating point in each window, for a response that does not ring.

    Only the windows down to 1% of the largest departure are kept, because solver noise rules below.
    """
    departure = np.abs(values - baseline)
    edges = np.arange(time[0], time[-1], WINDOW_S)
    peaks = []
    for edge in edges:
        inside = np.flatnonzero((time >= edge) & (time < edge + WINDOW_S))
        if inside.size:
            largest = inside[np.argmax(departure[inside])]
            peaks.append((time[largest], departure[largest]))
    times = np.array([peak[0] for peak in peaks])
    levels = np.array([peak[1] for peak in peaks])
    ratio = levels[-1] / levels[0]
    kept = levels >= HYSTERESIS * levels.max()
    if kept.sum() < 2:
        raise ValueError(f"the response falls under {HYSTERESIS:.0%} of its largest within one "
                         f"{WINDOW_S * 1e9:g} ns window, too fast to fit")
    return times[kept], levels[kept], ratio


def ringing(time, values, kick_start, kick_end):
    """Frequency, exponential rate and peak ratio of the response to a kick, with its verdict.

    A response with fewer than MIN_EXTREMES extremes after the settling time does not ring,
    so its frequency is None and its peaks are those of its departure from the operating point.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values differ in shape")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    start = kick_end + SETTLE_S
    if time.size == 0 or time[-1] <= start:
        raise ValueError(f"the record ends before {start * 1e9:.3f} ns")
    if time[0] >= kick_start:
        raise ValueError(f"no sample before the kick at {kick_start * 1e9:.3f} ns")

    # The record's first sample is the operating point. The rest before the kick are not
    # averaged in, because the extracted core's NQS transistors leave that point by a few
    # millivolts at the first time step.
    baseline = values[0]

    after = time >= start
    time, values = time[after], values[after]
    swing = np.ptp(values)
    if swing == 0:
        raise ValueError(f"no response after {start * 1e9:.3f} ns")

    points = [vertex(time, values, index) for index in extremes(time, values, HYSTERESIS * swing)]
    if len(points) >= MIN_EXTREMES:
        times = np.array([point[0] for point in points])
        frequency = float(1 / (2 * np.polyfit(np.arange(times.size), times, 1)[0]))
        peak_times, peaks = swing_peaks(points)
        ratio = peaks[-1] / peaks[0]
    else:
        frequency = None
        peak_times, peaks, ratio = window_peaks(time, values, baseline)
    rate = np.polyfit(peak_times, np.log(peaks), 1)[0]
    if rate > 0 or ratio > 1:
        verdict = "grows"
    elif ratio > DECAY_RATIO:
        verdict = "does not decay"
    else:
        verdict = "decays"
    return {
        "frequency": frequency,
        "rate": float(rate),  # per second, negative while it decays
        "decay": float(-1 / rate) if rate < 0 else float("inf"),
        "ratio": float(ratio),
        "peaks": int(peaks.size),
        "verdict": verdict,
    }


def measure(path, kick_start, kick_end):
    record = read_wrdata(path, ("time", SIGNAL))
    try:
        return ringing(record["time"], record[SIGNAL], kick_start, kick_end)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
