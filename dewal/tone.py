import math
from dataclasses import dataclass

import numpy as np

SOURCE_RESISTANCE = 50.0  # ohm


def available_power_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source with EMF amplitude (V, peak) behind a resistance."""
    watts = np.asarray(amplitude, dtype=float) ** 2 / (8 * resistance)
    return 10.0 * np.log10(watts / 1e-3)


def emf_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    watts = 1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0)
    return np.sqrt(8 * resistance * watts)


def load_power_dbm(amplitude, resistance):
    """Power of a tone of peak amplitude (V) across a load resistance; -inf for no tone."""
    amplitude = abs(amplitude)
    return 10.0 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3) if amplitude else -math.inf


def two_tone_iip3_dbm(power_dbm, tone_dbm, im3_dbm):
    """Input IP3 from one two-tone level: the input power per tone plus half the tone's lead over IM3."""
    return power_dbm + (tone_dbm - im3_dbm) / 2


def fundamental(time, voltage, frequency, start=None, periods=None):
    """Complex amplitude c of the tone, with v(t) = |c| cos(2 pi f t + arg c), t in absolute time.

    The integral runs over a whole number of periods, by default the most that end at the
    last sample. Samples need not be evenly spaced. The window edges are interpolated.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be columns of equal length, at least 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("non-finite time or voltage")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time points are not strictly increasing")
    if frequency <= 0:
        raise ValueError(f"tone frequency {frequency:g} is not positive")

    period = 1.0 / frequency
    if periods is None:
        first = time[0] if start is None else start
        periods = math.floor((time[-1] - first) / period * (1 + 1e-9))
    if periods != int(periods) or periods < 1:
        raise ValueError(f"{periods} is not a whole number of periods")
    if start is None:
        start = time[-1] - periods * period
    stop = start + periods * period
    span = time[-1] - time[0]
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise ValueError(
            f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    edges = np.interp([start, stop], time, voltage)
    v = np.concatenate(([edges[0]], voltage[inside], [edges[1]]))
    product = v * np.exp(-2j * np.pi * frequency * t)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t))
    return complex(2.0 * integral / (stop - start))


@dataclass
class ToneFit:
    linear: complex  # a1, output per volt of EMF
    cubic: complex  # a3, per volt cubed
    iip3_dbm: float  # available power from 50 ohm
    compression_dbm: float | None  # 1 dB input compression, None where the sweep does not reach it
    residual: float  # rms misfit of c(A), relative to |a1|
    points: int  # steps used in the fit


def fit_single_tone(power_dbm, fundamentals, fit_below_dbm=None, resistance=SOURCE_RESISTANCE):
    """Fit c(A) = a1 + (3/4) a3 A^2 to the complex output fundamental over a stepped drive.

    Drive is available power (dBm) of a source with EMF amplitude A behind the resistance.
    Amplitude and phase both enter the fit, because a cubic term in quadrature with the
    linear one barely moves the magnitude.
    """
    power_dbm = np.asarray(power_dbm, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)
    if power_dbm.ndim != 1 or power_dbm.shape != fundamentals.shape:
        raise ValueError("drive powers and fundamentals must be columns of equal length")
    if not (np.all(np.isfinite(power_dbm)) and np.all(np.isfinite(fundamentals))):
        raise ValueError("non-finite drive power or fundamental")
    order = np.argsort(power_dbm)
    power_dbm, fundamentals = power_dbm[order], fundamentals[order]
    if np.any(np.diff(power_dbm) == 0):
        raise ValueError("a drive power is repeated")

    amplitude = emf_amplitude(power_dbm, resistance)
    describing = fundamentals / amplitude

    # FIT
    used = np.ones(power_dbm.size, dtype=bool) if fit_below_dbm is None else power_dbm <= fit_below_dbm
    count = int(np.count_nonzero(used))
    if count < 3:
        raise ValueError(f"{count} drive steps in the fit, at least 3 are needed")
    design = np.column_stack((np.ones(count), 0.75 * amplitude[used] ** 2)).astype(complex)
    (linear, cubic), *_ = np.linalg.lstsq(design, describing[used], rcond=None)
    if linear == 0:
        raise ValueError("the fitted linear gain is zero")
    misfit = describing[used] - design @ np.array([linear, cubic])
    residual = float(np.sqrt(np.mean(np.abs(misfit) ** 2)) / abs(linear))

    # INTERCEPT
    if cubic == 0:
        iip3_dbm = math.inf
    else:
        intercept = math.sqrt(4.0 / 3.0 * abs(linear / cubic))
        iip3_dbm = float(available_power_dbm(intercept, resistance))

    # COMPRESSION
    gain_db = 20.0 * np.log10(np.abs(describing) / abs(linear))
    compression_dbm = None
    below = np.nonzero(gain_db <= -1.0)[0]
    if below.size and below[0] > 0:
        upper = below[0]
        lower = upper - 1
        share = (-1.0 - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
        compression_dbm = float(power_dbm[lower] + share * (power_dbm[upper] - power_dbm[lower]))

    return ToneFit(complex(linear), complex(cubic), iip3_dbm, compression_dbm, residual, count)
