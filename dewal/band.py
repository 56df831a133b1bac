import numpy as np

# A frequency matches a band edge within this fraction, because Touchstone and wrdata
# round the sweep points they print.
EDGE_TOLERANCE = 1e-6


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def require_band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise ValueError("no frequency points")
    first, last = frequency[0], frequency[-1]
    if first > low * (1 + EDGE_TOLERANCE) or last < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"the sweep covers {first / 1e9:g} to {last / 1e9:g} GHz, "
            f"which does not span the band {low / 1e9:g} to {high / 1e9:g} GHz")


def require_step(frequency, step):
    widest = np.max(np.diff(frequency)) if len(frequency) > 1 else np.inf
    if widest > step * (1 + EDGE_TOLERANCE):
        raise ValueError(
            f"frequency points are up to {widest / 1e9:g} GHz apart, "
            f"more than the {step / 1e9:g} GHz allowed")


def band_points(frequency, values, low, high):
    """Frequencies and values inside [low, high], with values at both edges interpolated linearly."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise ValueError("frequency and values differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency points are not strictly increasing")
    if not low < high:
        raise ValueError(f"empty band {low:g} to {high:g} Hz")
    require_band(frequency, low, high)

    edges = np.interp([low, high], frequency, values)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    if not np.all(np.isfinite(samples)):
        raise ValueError(f"non-finite value in the band {low / 1e9:g} to {high / 1e9:g} GHz")
    return points, samples


def band_min_at(frequency, values, low, high):
    """The lowest value inside [low, high] and the frequency where it lies."""
    points, samples = band_points(frequency, values, low, high)
    lowest = int(np.argmin(samples))
    return float(samples[lowest]), float(points[lowest])


def band_min(frequency, values, low, high):
    return band_min_at(frequency, values, low, high)[0]


def band_max(frequency, values, low, high):
    return float(np.max(band_points(frequency, values, low, high)[1]))


def value_at(frequency, values, at, max_step=None):
    """Linear interpolation at one frequency, refused where the neighbours are too far apart."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 2:
        raise ValueError("interpolation needs at least two frequency points")
    require_band(frequency, at, at)

    nearest = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[nearest] - at) <= EDGE_TOLERANCE * abs(at):
        max_step = None

    above = int(np.searchsorted(frequency, at))
    above = min(max(above, 1), len(frequency) - 1)
    gap = frequency[above] - frequency[above - 1]
    if max_step is not None and gap > max_step * (1 + EDGE_TOLERANCE):
        raise ValueError(
            f"points around {at / 1e9:g} GHz are {gap / 1e9:g} GHz apart, "
            f"more than the {max_step / 1e9:g} GHz allowed")

    value = float(np.interp(at, frequency, values))
    if not np.isfinite(value):
        raise ValueError(f"non-finite value at {at / 1e9:g} GHz")
    return value
