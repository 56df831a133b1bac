import math
from pathlib import Path

import numpy as np
import skrf

from dewal.band import require_band
from dewal.errors import InputError

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
PARAMETERS = ("s", "y", "z", "h", "g")
FORMATS = ("ri", "ma", "db")
VALUES_PER_ROW = 9


def read_two_port(path, low=None, high=None, impedance=50.0):
    """Read a 2-port Touchstone file into a scikit-rf Network.

    The file is checked line by line first, because scikit-rf fails obscurely on an empty
    or short file and takes a file without an option line as GHz and MA.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such file")
    if path.suffix.lower() != ".s2p":
        suffix = path.suffix or "no suffix"
        raise InputError(path, f"wrong port count: a 2-port Touchstone file ends in .s2p, not {suffix}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot be read ({error})") from error

    frequency = check_lines(path, text, impedance)

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise InputError(path, f"scikit-rf cannot read it ({type(error).__name__}: {error})") from error
    if network.nports != 2:
        raise InputError(path, f"wrong port count: {network.nports} ports, expected 2")
    if len(network.f) != len(frequency) or not np.allclose(network.f, frequency, rtol=1e-9, atol=0):
        raise InputError(path, "scikit-rf read other frequencies than the file holds")

    if low is not None or high is not None:
        low = network.f[0] if low is None else low
        high = network.f[-1] if high is None else high
        try:
            require_band(network.f, low, high)
        except ValueError as error:
            raise InputError(path, str(error)) from error
    return network


def check_lines(path, text, impedance):
    scale = None
    frequency = []

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue

        # OPTION LINE
        if line.startswith("#"):
            if scale is not None:
                raise InputError(path, f"line {number}: a second option line")
            if frequency:
                raise InputError(path, f"line {number}: the option line follows data")
            scale = parse_options(path, number, line, impedance)
            continue

        if line.startswith("["):
            keyword = line.split()[0]
            raise InputError(path, f"line {number}: Touchstone 2.0 keyword {keyword} is not supported")

        # DATA ROW
        if scale is None:
            raise InputError(path, f"line {number}: data before the option line ('# Hz S RI R 50')")
        fields = line.split()
        values = []
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                raise InputError(path, f"line {number}: '{field}' is not a number") from None
        if len(values) != VALUES_PER_ROW:
            hint = " (a 1-port row)" if len(values) == 3 else ""
            raise InputError(
                path,
                f"line {number}: {len(values)} values{hint}, but a 2-port row holds 9 "
                "(frequency and four complex S-parameters)")
        if not all(math.isfinite(value) for value in values):
            raise InputError(path, f"line {number}: value is not finite")
        hertz = values[0] * scale
        if frequency and hertz <= frequency[-1]:
            raise InputError(path, f"line {number}: frequency {values[0]:g} does not increase")
        frequency.append(hertz)

    if not text.strip():
        raise InputError(path, "the file is empty")
    if scale is None:
        raise InputError(path, "no option line ('# Hz S RI R 50')")
    if not frequency:
        raise InputError(path, "no data rows")
    return np.array(frequency)


def parse_options(path, number, line, impedance):
    tokens = line[1:].lower().split()
    unit, parameter, reference = "ghz", "s", 50.0
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in UNITS:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            pass
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            try:
                reference = float(tokens[index])
            except ValueError:
                problem = f"reference impedance '{tokens[index]}' is not a number"
                raise InputError(path, f"line {number}: {problem}") from None
        else:
            raise InputError(path, f"line {number}: unknown option '{token}'")
        index += 1

    if parameter != "s":
        raise InputError(path, f"line {number}: {parameter.upper()}-parameters, expected S-parameters")
    if not math.isclose(reference, impedance, rel_tol=1e-9):
        problem = f"reference impedance {reference:g} ohm, expected {impedance:g} ohm"
        raise InputError(path, f"line {number}: {problem}")
    return UNITS[unit]
