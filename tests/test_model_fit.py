import math
import re

import numpy as np
import pytest
import skrf

from conftest import CASES, ROOT, grid, write_noise, write_touchstone
from dewal import InputError
from dewal.model_fit import (
    Buffer, ModelTerms, Shunt, Stage, cubic_transconductance, excess_noise, fit_buffer, fit_model,
    fit_stage, format_terms, model_card, shunt, shunt_lines, write_model_card)
from dewal.noise import BOLTZMANN, T0

SPOT = 4e9
OMEGA = 2 * math.pi * SPOT
SOURCE_NOISE = 4 * BOLTZMANN * T0 * 50  # V^2/Hz


def write_y(path, y_at):
    """Touchstone file of a network whose Y matrix at each frequency is y_at(omega)."""
    frequency = grid(3.1, 5.0, 0.1)
    y = np.array([y_at(2 * math.pi * point) for point in frequency])
    write_touchstone(path, frequency, skrf.network.y2s(y, z0=50))
    return path


def write_quiet_noise(path, excess=1e-24):
    frequency = grid(3.1, 5.0, 0.1)
    write_noise(path, frequency, np.full(frequency.size, math.sqrt(SOURCE_NOISE + excess * 50**2)))
    return path


def write_flat_block(folder, frequency):
    """A block's Touchstone file and noise table on this frequency grid, the same at every point."""
    y = np.array([[1, 0], [-40, 5]]) * 1e-3
    write_touchstone(folder / "stage.s2p", frequency, skrf.network.y2s(np.array([y] * frequency.size)))
    write_noise(folder / "noise.txt", frequency, np.full(frequency.size, 1e-9))
    return folder / "stage.s2p", folder / "noise.txt"


def stage_y(input_admittance, y21, output_admittance):
    return lambda omega: np.array([[input_admittance(omega), 0], [y21, output_admittance(omega)]])


# INPUT STAGE, KNOWN NETWORKS
def test_capacitive_input(tmp_path):
    path = write_y(tmp_path / "stage.s2p", stage_y(
        lambda omega: 18e-3 + 1j * omega * 250e-15,
        60e-3 * np.exp(1j * math.radians(-150)),
        lambda omega: 2e-3 + 1j * omega * 300e-15))
    stage = fit_stage(path, write_quiet_noise(tmp_path / "noise.txt"))

    assert stage.input.conductance == pytest.approx(18e-3, rel=1e-6, abs=0)
    assert stage.input.capacitance == pytest.approx(250e-15, rel=1e-6, abs=0)
    assert stage.input.inductance == 0
    assert stage.transconductance == pytest.approx(60e-3, rel=1e-6, abs=0)
    assert stage.output.conductance == pytest.approx(2e-3, rel=1e-6, abs=0)
    assert stage.output.capacitance == pytest.approx(300e-15, rel=1e-6, abs=0)
    assert stage.output.inductance == 0
    assert stage.cubic == 0


def test_inductive_input(tmp_path):
    path = write_y(tmp_path / "stage.s2p", stage_y(
        lambda omega: 22e-3 + 1 / (1j * omega * 4e-9),
        -20e-3j,
        lambda omega: 5e-3 + 1 / (1j * omega * 6e-9)))
    stage = fit_stage(path, write_quiet_noise(tmp_path / "noise.txt"))

    assert stage.input.conductance == pytest.approx(22e-3, rel=1e-6, abs=0)
    assert stage.input.inductance == pytest.approx(4e-9, rel=1e-6, abs=0)
    assert stage.input.capacitance == 0
    assert stage.transconductance == pytest.approx(20e-3, rel=1e-6, abs=0)
    assert stage.output.inductance == pytest.approx(6e-9, rel=1e-6, abs=0)
    assert stage.output.capacitance == 0


def test_input_admittance_with_feedback(tmp_path):
    # y12*y21 = (-1 - 0.5j)(-50 + 10j) = 55 + 15j mS^2, over y22 = 4 + 8j mS gives 4.25 - 4.75j mS,
    # so the input sees 20 + 5j - (4.25 - 4.75j) = 15.75 + 9.75j mS.
    y = np.array([[20 + 5j, -1 - 0.5j], [-50 + 10j, 4 + 8j]]) * 1e-3
    path = write_y(tmp_path / "stage.s2p", lambda omega: y)
    stage = fit_stage(path, write_quiet_noise(tmp_path / "noise.txt"))

    assert stage.input.conductance == pytest.approx(15.75e-3, rel=1e-6, abs=0)
    assert stage.input.capacitance == pytest.approx(9.75e-3 / OMEGA, rel=1e-6, abs=0)
    assert stage.transconductance == pytest.approx(abs(-50 + 10j) * 1e-3, rel=1e-6, abs=0)
    assert stage.output.capacitance == pytest.approx(8e-3 / OMEGA, rel=1e-6, abs=0)


# BUFFER
def test_buffer_with_pad_and_load(tmp_path):
    # y22 cancels the 150 fF pad, so y22 + y_load = 5 + 20 = 25 mS. y12*y21 = (-2)(-40 + 5j)
    # = 80 - 10j mS^2, over 25 mS gives 3.2 - 0.4j mS, and the input sees -2.2 + 2.4j mS.
    pad = 150e-15
    y = np.array([[1 + 2j, -2], [-40 + 5j, 5 - OMEGA * pad * 1e3j]]) * 1e-3
    buffer = fit_buffer(write_y(tmp_path / "buffer.s2p", lambda omega: y), pad)

    assert buffer.input_admittance == pytest.approx(-2.2e-3 + 2.4e-3j, rel=1e-6, abs=0)
    assert buffer.transconductance == pytest.approx(abs(-40 + 5j) * 1e-3, rel=1e-6, abs=0)
    assert buffer.output.conductance == pytest.approx(5e-3, rel=1e-6, abs=0)
    assert buffer.output.inductance == pytest.approx(1 / (OMEGA**2 * pad), rel=1e-6, abs=0)
    assert buffer.output.capacitance == 0


def test_buffer_pad_changes_input(tmp_path):
    y = np.array([[1 + 2j, -2], [-40 + 5j, 5]]) * 1e-3
    path = write_y(tmp_path / "buffer.s2p", lambda omega: y)
    without = fit_buffer(path, 0.0).input_admittance
    assert without == pytest.approx(1e-3 + 2e-3j - 80e-6 / 25e-3 + 10e-6j / 25e-3, rel=1e-6, abs=0)
    assert abs(fit_buffer(path, 150e-15).input_admittance - without) > 1e-5


def test_negative_pad_fails(tmp_path):
    y = np.array([[1, 0], [-40, 5]]) * 1e-3
    with pytest.raises(InputError, match="pad capacitance"):
        fit_buffer(write_y(tmp_path / "buffer.s2p", lambda omega: y), -150e-15)


# SHUNTS
@pytest.mark.parametrize("admittance, expected", [
    (3e-3 + 2e-3j, Shunt(3e-3, 2e-3 / OMEGA, 0.0)),
    (-2e-3 - 4e-3j, Shunt(-2e-3, 0.0, 1 / (OMEGA * 4e-3))),
    (1e-3, Shunt(1e-3, 0.0, 0.0)),
])
def test_shunt_values(admittance, expected):
    fitted = shunt(admittance, SPOT)
    assert fitted.conductance == pytest.approx(expected.conductance, rel=1e-12, abs=0)
    assert fitted.capacitance == pytest.approx(expected.capacitance, rel=1e-12, abs=0)
    assert fitted.inductance == pytest.approx(expected.inductance, rel=1e-12, abs=0)
    assert fitted.admittance(SPOT) == pytest.approx(admittance, rel=1e-12, abs=0)


def test_shunt_lines_use_sources_for_conductance():
    lines = shunt_lines("bufin", "d2", -2.2e-3 - 2.4e-3j, SPOT)
    assert lines[0].split()[:3] == ["Cbufin_block", "d2", "d2_bufin"]
    assert lines[1].split()[:5] == ["Gbufin", "d2_bufin", "0", "d2_bufin", "0"]
    assert float(lines[1].split()[5]) == pytest.approx(-2.2e-3, rel=1e-4, abs=0)
    assert lines[2].startswith("Lbufin d2_bufin 0 ")
    assert len(lines) == 3


def test_shunt_lines_in_ngspice(run_deck, tmp_path):
    # Node d2 is held at 1.2 V through 1 kohm, so the block must keep the shunt's DC current out.
    admittance = -2.2e-3 + 2.4e-3j
    lines = shunt_lines("bufin", "d2", admittance, SPOT)
    deck = tmp_path / "shunt.sp"
    deck.write_text("\n".join([
        "Shunt lines at a biased node",
        "Vbias bias 0 dc 1.2",
        "Rbias bias d2 1k",
        "Iac 0 d2 dc 0 ac 1",
        *lines,
        ".control",
        "op",
        "wrdata shunt_op.txt v(d2)",
        "ac lin 1 4e9 4e9",
        "wrdata shunt_ac.txt v(d2)",
        ".endc",
        ".end",
    ]) + "\n")
    folder = run_deck(deck, ["shunt_op.txt", "shunt_ac.txt"])

    assert np.loadtxt(folder / "shunt_op.txt")[1] == pytest.approx(1.2, rel=1e-9, abs=0)
    row = np.loadtxt(folder / "shunt_ac.txt")
    assert row[1] + 1j * row[2] == pytest.approx(1 / (admittance + 1e-3), rel=2e-8, abs=0)


# NOISE
def test_noise_current_from_known_density(tmp_path):
    frequency = grid(3.1, 5.0, 0.1)
    excess = (3e-12) ** 2
    density = np.sqrt(SOURCE_NOISE + excess * 50**2) * (1 + 0.1 * (frequency != SPOT))
    write_noise(tmp_path / "noise.txt", frequency, density)
    assert excess_noise(tmp_path / "noise.txt") == pytest.approx(excess, rel=1e-6, abs=0)


def test_noise_below_source_fails(tmp_path):
    frequency = grid(3.1, 5.0, 0.1)
    write_noise(tmp_path / "noise.txt", frequency, np.full(frequency.size, math.sqrt(SOURCE_NOISE) * 0.99))
    with pytest.raises(InputError, match="not above the source"):
        excess_noise(tmp_path / "noise.txt")


# THIRD-ORDER TERM
def test_cubic_from_known_fit():
    linear = 2 * np.exp(1j * math.radians(-30))
    cubic = 0.5 * np.exp(1j * math.radians(10))
    input_ratio = 0.4 * np.exp(1j * math.radians(20))
    g3 = cubic_transconductance(20e-3, linear, cubic, input_ratio)
    assert g3 == pytest.approx(20e-3 * 0.25 / 0.16, rel=1e-12, abs=0)


def test_cubic_round_trip_through_describing_function():
    # i = g1*v - g3*v^3 with v = h_in*A, seen through a linear gain k, has
    # c(A) = k*h_in*(g1 - (3/4)*g3*|h_in|^2*A^2).
    g1, g3, gain = 20e-3, 0.7, 30 * np.exp(1j * 2.1)
    input_ratio = 0.45 * np.exp(-0.3j)
    linear = gain * input_ratio * g1
    cubic = -gain * input_ratio * g3 * abs(input_ratio) ** 2
    assert cubic_transconductance(g1, linear, cubic, input_ratio) == pytest.approx(g3, rel=1e-12, abs=0)
    assert cubic_transconductance(g1, linear, -cubic, input_ratio) == pytest.approx(g3, rel=1e-12, abs=0)


@pytest.mark.parametrize("linear, cubic, input_ratio", [
    (0, 0.1, 0.5), (1, 0, 0.5), (1, 0.1, 0), (1, math.nan, 0.5), (1, 0.1, complex(math.inf, 0)),
])
def test_cubic_refuses_zero_or_non_finite(linear, cubic, input_ratio):
    with pytest.raises(InputError):
        cubic_transconductance(20e-3, linear, cubic, input_ratio)


# MODEL CARD
def known_terms():
    high = Stage(Shunt(18e-3, 0.0, 4e-9), 60e-3, Shunt(2e-3, 300e-15, 0.0), 1e-24)
    low = Stage(Shunt(22e-3, 250e-15, 0.0), 20e-3, Shunt(5e-3, 0.0, 6e-9), 3e-24)
    buffer = Buffer(40e-3, Shunt(15e-3, 0.0, 3e-9), -1e-3 + 2e-3j)
    return fit_model(buffer, high, low, 2.0, -0.5, 0.5)


def test_fit_model_sets_low_cubic_only():
    terms = known_terms()
    assert terms.low.cubic == pytest.approx(20e-3 * 0.25 / 0.25, rel=1e-12, abs=0)
    assert terms.high.cubic == 0


def test_card_names_every_parameter_of_the_module(tmp_path):
    source = (ROOT / "model" / "dewal_lna.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source)) - {"vth", "vsmooth"}

    write_model_card(tmp_path / "card.spice", known_terms())
    text = (tmp_path / "card.spice").read_text()
    assert text.startswith(".model dewal_lna_model dewal_lna\n")
    pairs = dict(re.findall(r"(\w+)=(\S+)", text))
    assert set(pairs) == declared
    assert float(pairs["lin_hi"]) == pytest.approx(4e-9, rel=1e-9, abs=0)
    assert float(pairs["cin_hi"]) == 0
    assert float(pairs["g3_lo"]) == pytest.approx(20e-3, rel=1e-9, abs=0)
    assert float(pairs["in2_lo"]) == pytest.approx(3e-24, rel=1e-9, abs=0)
    assert float(pairs["lob"]) == pytest.approx(3e-9, rel=1e-9, abs=0)
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])


def test_card_refuses_non_finite_term():
    terms = known_terms()
    broken = ModelTerms(terms.buffer, Stage(Shunt(math.nan, 0.0, 0.0), 1e-3, terms.high.output, 1e-24),
                        terms.low)
    with pytest.raises(ValueError, match="gin_hi"):
        model_card(broken)


def test_table_lists_both_ranges():
    table = format_terms(known_terms())
    assert re.search(r"^lin \(nH\)\s+4\s+0$", table, re.MULTILINE)
    assert re.search(r"^g1 \(mS\)\s+60\s+20$", table, re.MULTILINE)
    assert re.search(r"^gbuf \(mS\)\s+40$", table, re.MULTILINE)


# BROKEN INPUTS
def test_missing_files_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        fit_stage(tmp_path / "stage.s2p", write_quiet_noise(tmp_path / "noise.txt"))
    with pytest.raises(InputError, match="no such file"):
        fit_buffer(tmp_path / "buffer.s2p", 150e-15)
    with pytest.raises(InputError, match="no such file"):
        excess_noise(tmp_path / "noise_missing.txt")


def test_garbled_files_fail(tmp_path):
    with pytest.raises(InputError, match="not a number"):
        fit_buffer(CASES / "garbled.s2p", 150e-15)
    with pytest.raises(InputError):
        excess_noise(CASES / "noise_garbled.txt")


def test_short_files_fail(tmp_path):
    with pytest.raises(InputError, match="2-port row holds 9"):
        fit_buffer(CASES / "short_row.s2p", 150e-15)
    stage, noise = write_flat_block(tmp_path, grid(3.1, 4.5, 0.1))
    with pytest.raises(InputError, match="does not span"):
        fit_buffer(stage, 150e-15)
    with pytest.raises(InputError, match="does not span"):
        excess_noise(noise)


def test_frequencies_without_4_ghz_fail(tmp_path):
    stage, noise = write_flat_block(tmp_path, grid(3.05, 5.05, 0.1))
    with pytest.raises(InputError, match="no sample at 4 GHz"):
        fit_buffer(stage, 150e-15)
    with pytest.raises(InputError, match="no sample at 4 GHz"):
        excess_noise(noise)


def test_zero_transconductance_fails(tmp_path):
    path = write_y(tmp_path / "stage.s2p", lambda omega: np.array([[20e-3, 0], [0, 5e-3]]))
    with pytest.raises(InputError, match="y21 at 4 GHz is zero"):
        fit_stage(path, write_quiet_noise(tmp_path / "noise.txt"))


def test_non_finite_noise_fails(tmp_path):
    frequency = grid(3.1, 5.0, 0.1)
    density = np.full(frequency.size, 1e-9)
    density[3] = math.nan
    write_noise(tmp_path / "noise.txt", frequency, density)
    with pytest.raises(InputError, match="not finite"):
        excess_noise(tmp_path / "noise.txt")
