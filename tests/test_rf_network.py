import numpy as np
import pytest
import skrf

from conftest import CASES
from dewal import InputError, mu_load, mu_source, read_two_port, rollett_k


def nearest_unstable(s, plane):
    """Smallest |gamma| in one termination plane that makes the other port's reflection reach 1."""
    if plane == "load":
        s_near, s_far = s[0, 0], s[1, 1]
    else:
        s_near, s_far = s[1, 1], s[0, 0]
    radius = np.arange(1, 4001) * 1e-3
    angle = np.linspace(0, 2 * np.pi, 1440, endpoint=False)
    gamma = radius[np.newaxis, :] * np.exp(1j * angle[:, np.newaxis])
    reflection = s_near + s[0, 1] * s[1, 0] * gamma / (1 - s_far * gamma)
    unstable = np.abs(reflection) >= 1
    reached = unstable.any(axis=1)
    assert reached.any(), "no unstable termination within |gamma| < 4"
    return radius[np.argmax(unstable[reached], axis=1)].min()


# MATCHED ATTENUATOR
def test_attenuator_file_gives_known_factors():
    network = read_two_port(CASES / "attenuator_6db.s2p", 0.1e9, 20e9)
    assert network.s[:, 1, 0] == pytest.approx(0.5)
    assert mu_load(network) == pytest.approx(4.0, rel=1e-9)
    assert mu_source(network) == pytest.approx(4.0, rel=1e-9)
    assert rollett_k(network) == pytest.approx(2.125, rel=1e-9)


def test_attenuator_from_ngspice(run_deck):
    folder = run_deck("attenuator_sp.sp", ["attenuator.s2p"])
    network = read_two_port(folder / "attenuator.s2p", 0.1e9, 20e9)
    assert len(network.f) == 399
    assert network.s[:, 1, 0] == pytest.approx(0.5, abs=1e-6)
    assert network.s[:, 0, 1] == pytest.approx(0.5, abs=1e-6)
    assert mu_load(network) == pytest.approx(4.0, rel=1e-5)
    assert mu_source(network) == pytest.approx(4.0, rel=1e-5)
    assert rollett_k(network) == pytest.approx(2.125, rel=1e-5)


# ASYMMETRIC NETWORKS AND SWAPPED PORTS
def test_asymmetric_known_answers():
    # S11 = 0.5, S21 = 2, S12 = 0.1, S22 = 0, so delta = -0.2
    network = read_two_port(CASES / "asymmetric.s2p")
    assert mu_load(network) == pytest.approx(0.75 / 0.3, rel=1e-9)
    assert mu_source(network) == pytest.approx(1 / 0.7, rel=1e-9)
    assert rollett_k(network) == pytest.approx(0.79 / 0.4, rel=1e-9)


@pytest.mark.parametrize("first, second", [
    ("asymmetric.s2p", "asymmetric_swapped.s2p"),
    ("asymmetric_swapped.s2p", "asymmetric.s2p"),
])
def test_swapped_file_exchanges_mu(first, second):
    original = read_two_port(CASES / first)
    swapped = read_two_port(CASES / second)
    assert mu_load(swapped) == pytest.approx(mu_source(original), rel=1e-9)
    assert mu_source(swapped) == pytest.approx(mu_load(original), rel=1e-9)
    assert rollett_k(swapped) == pytest.approx(rollett_k(original), rel=1e-9)
    assert abs(mu_load(original)[0] - mu_source(original)[0]) > 0.5


def test_complex_network_matches_geometry():
    network = read_two_port(CASES / "amplifier_ma.s2p")
    for index, s in enumerate(network.s):
        assert mu_load(network)[index] == pytest.approx(nearest_unstable(s, "load"), abs=2e-3)
        assert mu_source(network)[index] == pytest.approx(nearest_unstable(s, "source"), abs=2e-3)
    assert rollett_k(network) == pytest.approx(network.stability, rel=1e-9)
    assert mu_load(network.flipped()) == pytest.approx(mu_source(network), rel=1e-9)


def test_complex_network_crosses_stability_limit():
    mu = mu_load(read_two_port(CASES / "amplifier_ma.s2p"))
    assert mu[0] > 1.3 and mu[2] < 0.9


def test_ngspice_port_order(run_deck):
    folder = run_deck("transconductor_sp.sp", ["transconductor.s2p"])
    network = read_two_port(folder / "transconductor.s2p", 0.1e9, 20e9)

    # The VCCS pushes 20 mA/V of v(in) into node out, so Y21 = -20 mS.
    omega_c = 2j * np.pi * network.f * 0.1e-12
    y = np.empty((len(network.f), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 50 + omega_c
    y[:, 0, 1] = -omega_c
    y[:, 1, 0] = -20e-3 - omega_c
    y[:, 1, 1] = 1 / 100 + omega_c
    assert np.abs(network.s - skrf.network.y2s(y, 50)).max() < 1e-5


def test_ngspice_swapped_ports_exchange_mu(run_deck):
    run_deck("transconductor_sp.sp", ["transconductor.s2p"])
    folder = run_deck("transconductor_swapped_sp.sp", ["transconductor_swapped.s2p"])
    original = read_two_port(folder / "transconductor.s2p")
    swapped = read_two_port(folder / "transconductor_swapped.s2p")
    assert mu_load(swapped) == pytest.approx(mu_source(original), rel=1e-4)
    assert mu_source(swapped) == pytest.approx(mu_load(original), rel=1e-4)
    assert np.min(np.abs(mu_load(original) - mu_source(original))) > 0.1


# BAD FILES
@pytest.mark.parametrize("name, problem", [
    ("missing.s2p", "no such file"),
    ("empty.s2p", "empty"),
    ("garbled.s2p", "line 6: '5.0000x0e-01' is not a number"),
    ("short_row.s2p", "line 7: 5 values"),
    ("one_port.s1p", "wrong port count"),
    ("one_port_rows.s2p", "1-port row"),
    ("no_option_line.s2p", "option line"),
    ("reference_75.s2p", "reference impedance 75 ohm"),
])
def test_bad_file_fails_with_its_name(name, problem):
    with pytest.raises(InputError) as caught:
        read_two_port(CASES / name)
    message = str(caught.value)
    assert name in message
    assert problem in message


@pytest.mark.parametrize("low, high", [(0.1e9, 20e9), (3.1e9, 20e9), (0.1e9, 5e9)])
def test_band_beyond_file_fails(low, high):
    with pytest.raises(InputError, match="narrow_band.s2p: .*does not span the band"):
        read_two_port(CASES / "narrow_band.s2p", low, high)


def test_band_inside_file_reads():
    network = read_two_port(CASES / "narrow_band.s2p", 3.1e9, 5e9)
    assert len(network.f) == 5


def test_garbled_copy_of_ngspice_output_fails(run_deck):
    folder = run_deck("attenuator_sp.sp", ["attenuator.s2p"])
    lines = (folder / "attenuator.s2p").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "attenuator.s2p").write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="attenuator.s2p: line 101: "):
        read_two_port(folder / "attenuator.s2p")
