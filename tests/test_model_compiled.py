import math
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from conftest import ROOT
from dewal import fit_single_tone, fundamental
from dewal.model_fit import Buffer, Shunt, Stage, cubic_transconductance, fit_model, model_card
from dewal.noise import BOLTZMANN

SPOT = 4e9
OMEGA = 2 * math.pi * SPOT
LEVELS = {"hi": 0.0, "lo": 1.2}  # V at LOWG
TONE_POWERS = np.arange(-36.0, -17.0, 3.0)  # dBm


@pytest.fixture
def osdi(tmp_path):
    compiler = shutil.which("openvaf")
    if compiler is None:
        pytest.fail("openvaf is not on PATH")
    output = tmp_path / "dewal_lna.osdi"
    result = subprocess.run(
        [compiler, str(ROOT / "model" / "dewal_lna.va"), "-o", str(output)],
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


def known_terms():
    # The high range has an inductive input and a capacitive d2, the low range the reverse.
    high = Stage(Shunt(18e-3, 0.0, 4e-9), 60e-3, Shunt(2e-3, 300e-15, 0.0), 2.5e-22)
    low = Stage(Shunt(22e-3, 250e-15, 0.0), 20e-3, Shunt(5e-3, 0.0, 6e-9), 6e-22)
    buffer = Buffer(40e-3, Shunt(15e-3, 0.0, 3e-9), 0j)
    return fit_model(buffer, high, low, 1.0, -12.5, 0.5)  # g3_lo = 1 A/V^3


def run_model(ngspice, folder, osdi, body, outputs):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "card.spice").write_text(model_card(known_terms()))
    deck = folder / "model.sp"
    deck.write_text("\n".join(["Dewal model check", ".include card.spice", *body, ".end"]) + "\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout[-3000:] + result.stderr[-3000:]
    assert result.returncode == 0, log
    assert "error" not in (result.stdout + result.stderr).lower(), log
    for name in outputs:
        assert (folder / name).is_file(), f"ngspice did not write {name}\n{log}"
    return folder


def by_hand(stage, buffer):
    """S11 and |S21| of the model in 50 ohm, without pads."""
    input_admittance = stage.input.admittance(SPOT)
    gain = 2 * stage.transconductance * buffer.transconductance / (
        abs(1 + 50 * input_admittance) * abs(stage.output.admittance(SPOT))
        * abs(buffer.output.admittance(SPOT) + 1 / 50))
    return (1 - 50 * input_admittance) / (1 + 50 * input_admittance), gain


# S-PARAMETERS
def test_s21_against_hand_calculation(ngspice, osdi, tmp_path):
    body = [
        "V1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 out 0 dc 0 ac 1 portnum 2 z0 50",
        "Vlowg lowg 0 dc 0",
        "N1 in out lowg 0 dewal_lna_model",
        ".csparam Rbase=50",
        ".control",
        "op",
        *[line for level, volts in LEVELS.items()
          for line in (f"alter Vlowg dc={volts}", "sp lin 3 3.9e9 4.1e9", f"wrs2p model_{level}.s2p")],
        ".endc",
    ]
    folder = run_model(ngspice, tmp_path, osdi, body, [f"model_{level}.s2p" for level in LEVELS])

    terms = known_terms()
    for level, stage in (("hi", terms.high), ("lo", terms.low)):
        network = skrf.Network(str(folder / f"model_{level}.s2p"))
        s = network.s[1]
        assert network.f[1] == pytest.approx(SPOT)
        reflection, gain = by_hand(stage, terms.buffer)
        assert abs(s[1, 0]) == pytest.approx(gain, rel=1e-5, abs=0), level
        assert s[0, 0] == pytest.approx(reflection, abs=1e-5), level
        assert abs(s[0, 1]) < 1e-9
        output = 50 * terms.buffer.output.admittance(SPOT)
        assert s[1, 1] == pytest.approx((1 - output) / (1 + output), abs=1e-5), level


# NOISE
def test_input_noise_current(ngspice, osdi, tmp_path):
    body = [
        "Vs source 0 dc 0 ac 1",
        "Rs source in 50",
        "Rload out 0 50 noisy=0",
        "Vlowg lowg 0 dc 0",
        "N1 in out lowg 0 dewal_lna_model",
        ".option temp=16.85",
        ".control",
        *[line for level, volts in LEVELS.items()
          for line in (f"alter Vlowg dc={volts}", "noise v(out) Vs lin 3 3.9e9 4.1e9", "setplot previous",
                       f"wrdata noise_{level}.txt inoise_spectrum")],
        ".endc",
    ]
    folder = run_model(ngspice, tmp_path, osdi, body, [f"noise_{level}.txt" for level in LEVELS])

    terms = known_terms()
    for level, stage in (("hi", terms.high), ("lo", terms.low)):
        density = np.loadtxt(folder / f"noise_{level}.txt")[:, 1]
        expected = 4 * BOLTZMANN * 290.0 * 50 + stage.noise * 50**2
        assert density**2 == pytest.approx(expected, rel=1e-6, abs=0), level


# TRANSIENT
def tone_deck(level, outputs):
    lines = [
        "Vs source 0 dc 0 sin(0 10m 4e9)",
        "Rs source in 50",
        "Rload out 0 50",
        f"Vlowg lowg 0 dc {LEVELS[level]}",
        "N1 in out lowg 0 dewal_lna_model",
        ".control",
    ]
    for name, amplitude in outputs.items():
        lines += [f"alter @Vs[sin] = [ 0 {amplitude:.10e} 4e9 ]", "tran 0.5p 4n 0 0.5p",
                  f"wrdata {name} v(out) v(in)"]
    return lines + [".endc"]


def tone(folder, name):
    data = np.loadtxt(folder / name)
    start, periods = 1.5e-9, 10
    output = fundamental(data[:, 0], data[:, 1], SPOT, start=start, periods=periods)
    node = fundamental(data[:, 2], data[:, 3], SPOT, start=start, periods=periods)
    return output, node


def test_inductor_branch_in_transient(ngspice, osdi, tmp_path):
    # The high range's input is an inductor, so its tone follows 1/(1 + 50*y_in) only if the
    # inductor branch integrates correctly.
    folder = run_model(ngspice, tmp_path, osdi, tone_deck("hi", {"tone.txt": 0.01}), ["tone.txt"])
    output, node = tone(folder, "tone.txt")
    terms = known_terms()
    emf = -0.01j  # sin is cos turned by -90 degrees
    expected_node = emf / (1 + 50 * terms.high.input.admittance(SPOT))
    assert node == pytest.approx(expected_node, rel=1e-3, abs=0)
    _, gain = by_hand(terms.high, terms.buffer)
    assert abs(output) == pytest.approx(gain / 2 * 0.01, rel=1e-3, abs=0)


def test_cubic_term_survives_the_single_tone_fit(ngspice, osdi, tmp_path):
    # A describing-function sweep on the model must hand back the g3 it was built with.
    amplitudes = np.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_POWERS / 10))
    outputs = {f"tone_{index}.txt": amplitude for index, amplitude in enumerate(amplitudes)}
    folder = run_model(ngspice, tmp_path, osdi, tone_deck("lo", outputs), list(outputs))

    tones = [tone(folder, name) for name in outputs]
    fundamentals = np.array([output for output, _ in tones])
    fit = fit_single_tone(TONE_POWERS, fundamentals)
    input_ratio = tones[0][1] / (-1j * amplitudes[0])

    terms = known_terms()
    g3 = cubic_transconductance(terms.low.transconductance, fit.linear, fit.cubic, input_ratio)
    assert g3 == pytest.approx(terms.low.cubic, rel=1e-3, abs=0)
    compression = -terms.low.cubic / terms.low.transconductance * abs(input_ratio) ** 2
    assert fit.cubic / fit.linear == pytest.approx(compression, rel=1e-3, abs=0)
    assert fit.residual < 1e-4
