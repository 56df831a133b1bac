import math
from pathlib import Path

import numpy as np

from dewal.band import require_band
from dewal.errors import InputError

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, reference temperature of the noise figure
HEADER = ["frequency", "inoise_spectrum"]  # written by wrdata under 'set wr_vecnames'


def read_noise_spectrum(path, low=None, high=None):
    """Frequency (Hz) and input-referred noise (V/sqrt(Hz)) from 'wrdata FILE inoise_spectrum'."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error})") from error
    if not text.strip():
        raise InputError(path, "the file is empty")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not rows and fields == HEADER:
            continue
        if len(fields) != 2:
            raise InputError(
                path,
                f"line {number}: {len(fields)} columns, but 'wrdata FILE inoise_spectrum' "
                "writes 2 (frequency and noise density)")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise InputError(path, f"line {number}: '{line.strip()}' is not two numbers") from None
        if not (math.isfinite(frequency) and math.isfinite(density)):
            raise InputError(path, f"line {number}: value is not finite")
        if density <= 0:
            raise InputError(path, f"line {number}: noise density {density:g} is not positive")
        if rows and frequency <= rows[-1][0]:
            raise InputError(path, f"line {number}: frequency {frequency:g} does not increase")
        rows.append((frequency, density))

    if not rows:
        raise InputError(path, "no data rows")
    frequency, density = (np.array(column) for column in zip(*rows))

    if low is not None or high is not None:
        low = frequency[0] if low is None else low
        high = frequency[-1] if high is None else high
        try:
            require_band(frequency, low, high)
        except ValueError as error:
            raise InputError(path, str(error)) from error
    return frequency, density


def noise_factor(density, resistance=50.0):
    """Noise factor from input-referred noise that includes the source resistor at 290 K.

    A factor below 1 cannot arise from such a bench, so it is refused: it means that the
    source resistor was noiseless or colder than 290 K.
    """
    density = np.asarray(density, dtype=float)
    factor = density**2 / (4 * BOLTZMANN * T0 * resistance)
    if np.any(factor < 1 - 1e-6):
        raise ValueError(
            f"noise factor {np.min(factor):.6g} is below 1, so the source resistor "
            f"was not a noisy {resistance:g} ohm at 290 K")
    return factor


def noise_figure_db(density, resistance=50.0):
    return 10.0 * np.log10(noise_factor(density, resistance))
