import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dewal.band import EDGE_TOLERANCE
from dewal.errors import InputError
from dewal.noise import BOLTZMANN, T0, read_noise_spectrum
from dewal.touchstone import read_two_port

SPOT = 4.0e9  # Hz, where every term is fitted
BAND = (3.1e9, 5.0e9)
SOURCE_RESISTANCE = 50.0  # ohm
LOAD_RESISTANCE = 50.0  # ohm
MODEL_NAME = "dewal_lna_model"
MODULE_NAME = "dewal_lna"
BLOCKING_CAPACITANCE = 1e-6  # F


# SHUNT ELEMENTS
@dataclass(frozen=True)
class Shunt:
    conductance: float  # S, either sign
    capacitance: float  # F, 0 where the susceptance is negative
    inductance: float  # H, 0 where the susceptance is positive

    def admittance(self, frequency):
        omega = 2 * math.pi * frequency
        value = complex(self.conductance, omega * self.capacitance)
        if self.inductance:
            value += 1 / (1j * omega * self.inductance)
        return value


def shunt(admittance, frequency):
    """Conductance plus a capacitor or an inductor with this admittance at this frequency.

    A negative susceptance becomes an inductor, because a negative capacitor would make
    the model unstable.
    """
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError(f"admittance {admittance} is not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency:g} Hz is not positive")
    omega = 2 * math.pi * frequency
    susceptance = admittance.imag
    if susceptance > 0:
        return Shunt(admittance.real, susceptance / omega, 0.0)
    if susceptance < 0:
        return Shunt(admittance.real, 0.0, -1 / (omega * susceptance))
    return Shunt(admittance.real, 0.0, 0.0)


def shunt_lines(name, node, admittance, frequency, ground="0"):
    """SPICE lines that load a node with this admittance at this frequency.

    The conductance is a G source sensing its own terminals, so it takes either sign and
    adds no noise, unlike a resistor. The elements sit behind a DC block, because the node
    they load (d2) is biased. The block is taken out of the shunt's values, so the chain
    has exactly the admittance at this frequency.
    """
    admittance = complex(admittance)
    if admittance == 0:
        raise ValueError("a zero admittance needs no shunt")
    block = 1 / (2j * math.pi * frequency * BLOCKING_CAPACITANCE)
    elements = shunt(1 / (1 / admittance - block), frequency)
    inner = f"{node}_{name}"
    lines = [f"C{name}_block {node} {inner} {BLOCKING_CAPACITANCE:.10e}"]
    lines.append(f"G{name} {inner} {ground} {inner} {ground} {elements.conductance:.10e}")
    if elements.capacitance:
        lines.append(f"C{name} {inner} {ground} {elements.capacitance:.10e}")
    if elements.inductance:
        lines.append(f"L{name} {inner} {ground} {elements.inductance:.10e}")
    return lines


# READING AT 4 GHZ
def spot_index(path, frequency):
    nearest = int(np.argmin(np.abs(frequency - SPOT)))
    if abs(frequency[nearest] - SPOT) > EDGE_TOLERANCE * SPOT:
        raise InputError(path, f"no sample at {SPOT / 1e9:g} GHz")
    return nearest


def y_at_spot(path):
    network = read_two_port(path, *BAND)
    y = network.y[spot_index(path, network.f)]
    if not np.all(np.isfinite(y)):
        raise InputError(path, f"the Y-parameters at {SPOT / 1e9:g} GHz are not finite")
    for (row, column), label in {(1, 0): "y21", (1, 1): "y22"}.items():
        if y[row, column] == 0:
            raise InputError(path, f"{label} at {SPOT / 1e9:g} GHz is zero")
    return y


def require_number(source, label, value):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise InputError(source, f"{label} is not finite")
    if value == 0:
        raise InputError(source, f"{label} is zero")
    return value


# BUFFER
@dataclass(frozen=True)
class Buffer:
    transconductance: float  # gbuf, S
    output: Shunt
    input_admittance: complex  # at d2, with the pad and 50 ohm at RFOUT


def fit_buffer(path, pad_capacitance):
    """Buffer terms from its Y at 4 GHz, port 1 at d2 and port 2 at RFOUT, without the pad."""
    pad_capacitance = float(pad_capacitance)
    if not (math.isfinite(pad_capacitance) and pad_capacitance >= 0):
        raise InputError(path, f"pad capacitance {pad_capacitance:g} F is not 0 or more")
    y = y_at_spot(path)

    load = 1 / LOAD_RESISTANCE + 2j * math.pi * SPOT * pad_capacitance
    if y[1, 1] + load == 0:
        raise InputError(path, "y22 cancels the load")
    input_admittance = complex(y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + load))
    return Buffer(float(abs(y[1, 0])), shunt(y[1, 1], SPOT), input_admittance)


# INPUT STAGE
@dataclass(frozen=True)
class Stage:
    input: Shunt
    transconductance: float  # g1, S
    output: Shunt  # at d2, with the load and the buffer's input
    noise: float  # input noise current, A^2/Hz
    cubic: float = 0.0  # g3, A/V^3


def excess_noise(path):
    """Input noise current of the amplifier alone, from its input-referred EMF noise at 4 GHz.

    A current at RFIN adds the EMF i_n*Rs in series with the source, so the source's own
    4kT0Rs is taken off before dividing by Rs^2.
    """
    frequency, density = read_noise_spectrum(path, *BAND)
    emf_squared = density[spot_index(path, frequency)] ** 2
    source = 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE
    excess = (emf_squared - source) / SOURCE_RESISTANCE**2
    if excess <= 0:
        raise InputError(
            path,
            f"input noise {math.sqrt(emf_squared):.4g} V/sqrt(Hz) at {SPOT / 1e9:g} GHz is not above "
            f"the source's own {math.sqrt(source):.4g} V/sqrt(Hz)")
    return float(excess)


def fit_stage(sparameter_path, noise_path):
    """Input-stage terms of one range, from its Y at 4 GHz (port 1 RFIN, port 2 d2) and its noise.

    The bench has already placed the buffer's input at d2, and nothing else loads it in the
    macro, so the input sees y11 - y12*y21/y22 with port 2 open. A unilateral model with that
    admittance, |y21| and y22 is exact at 4 GHz for a source driving RFIN. Reverse
    transmission is left out, so S12 and S22 are not modelled.
    """
    y = y_at_spot(sparameter_path)
    input_admittance = y[0, 0] - y[0, 1] * y[1, 0] / y[1, 1]
    return Stage(
        input=shunt(input_admittance, SPOT),
        transconductance=float(abs(y[1, 0])),
        output=shunt(y[1, 1], SPOT),
        noise=excess_noise(noise_path))


def cubic_transconductance(linear_transconductance, linear, cubic, input_ratio,
                           source="single-tone fit"):
    """g3 of i = g1*v - g3*v^3 from the describing function c(A) = a1 + (3/4)*a3*A^2.

    A is the source EMF and v(RFIN) = h_in*A, so a3/a1 = -(g3/g1)*|h_in|^2. The phase of
    a3/a1 is dropped and g3 is given the sign that compresses.
    """
    linear = require_number(source, "a1", linear)
    cubic = require_number(source, "a3", cubic)
    input_ratio = require_number(source, "h_in", input_ratio)
    linear_transconductance = float(linear_transconductance)
    if not (math.isfinite(linear_transconductance) and linear_transconductance > 0):
        raise InputError(source, f"g1 {linear_transconductance:g} S is not positive")
    return float(linear_transconductance * abs(cubic / linear) / abs(input_ratio) ** 2)


# WHOLE MODEL
@dataclass(frozen=True)
class ModelTerms:
    buffer: Buffer
    high: Stage
    low: Stage


def fit_model(buffer, high, low, linear, cubic, input_ratio):
    """The model's terms, with the low range's g3 from its single-tone fit on transistors."""
    g3 = cubic_transconductance(low.transconductance, linear, cubic, input_ratio)
    return ModelTerms(buffer, high, replace(low, cubic=g3))


def model_parameters(terms):
    parameters = {}
    for suffix, stage in (("hi", terms.high), ("lo", terms.low)):
        parameters.update({
            f"gin_{suffix}": stage.input.conductance,
            f"cin_{suffix}": stage.input.capacitance,
            f"lin_{suffix}": stage.input.inductance,
            f"g1_{suffix}": stage.transconductance,
            f"g3_{suffix}": stage.cubic,
            f"gout_{suffix}": stage.output.conductance,
            f"cout_{suffix}": stage.output.capacitance,
            f"lout_{suffix}": stage.output.inductance,
            f"in2_{suffix}": stage.noise,
        })
    parameters.update({
        "gbuf": terms.buffer.transconductance,
        "gob": terms.buffer.output.conductance,
        "cob": terms.buffer.output.capacitance,
        "lob": terms.buffer.output.inductance,
    })
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
    return parameters


def model_card(terms, name=MODEL_NAME):
    parameters = model_parameters(terms)
    groups = [[key for key in parameters if key.endswith(suffix)] for suffix in ("_hi", "_lo")]
    groups.append([key for key in parameters if key not in groups[0] + groups[1]])
    lines = [f".model {name} {MODULE_NAME}"]
    for group in groups:
        lines.append("+ " + " ".join(f"{key}={parameters[key]:.10e}" for key in group))
    return "\n".join(lines) + "\n"


def write_model_card(path, terms, name=MODEL_NAME):
    Path(path).write_text(model_card(terms, name))


# TABLE
def format_terms(terms):
    rows = [
        ("gin (mS)", lambda stage: stage.input.conductance * 1e3),
        ("cin (fF)", lambda stage: stage.input.capacitance * 1e15),
        ("lin (nH)", lambda stage: stage.input.inductance * 1e9),
        ("g1 (mS)", lambda stage: stage.transconductance * 1e3),
        ("g3 (A/V^3)", lambda stage: stage.cubic),
        ("gout (mS)", lambda stage: stage.output.conductance * 1e3),
        ("cout (fF)", lambda stage: stage.output.capacitance * 1e15),
        ("lout (nH)", lambda stage: stage.output.inductance * 1e9),
        ("i_n (pA/sqrt(Hz))", lambda stage: math.sqrt(stage.noise) * 1e12),
    ]
    lines = [f"{'input stage':<20}{'high':>12}{'low':>12}"]
    for label, value in rows:
        lines.append(f"{label:<20}{value(terms.high):>12.4g}{value(terms.low):>12.4g}")

    buffer = terms.buffer
    lines.append("")
    lines.append("buffer")
    for label, value in (
        ("gbuf (mS)", buffer.transconductance * 1e3),
        ("gob (mS)", buffer.output.conductance * 1e3),
        ("cob (fF)", buffer.output.capacitance * 1e15),
        ("lob (nH)", buffer.output.inductance * 1e9),
        ("Re y_in (mS)", buffer.input_admittance.real * 1e3),
        ("Im y_in (mS)", buffer.input_admittance.imag * 1e3),
    ):
        lines.append(f"{label:<20}{value:>12.4g}")
    return "\n".join(lines)


def print_terms(terms):
    print(format_terms(terms))
