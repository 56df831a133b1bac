import sys

from dewal.band import band_max, band_min, band_min_at, magnitude_db, require_step, value_at
from dewal.errors import InputError
from dewal.figures import main
from dewal.stability import mu_load, mu_source
from dewal.touchstone import read_two_port

BAND = (3.1e9, 5.0e9)
STABILITY_BAND = (0.1e9, 20e9)
SPOT = 4.0e9
MAX_STEP = 0.25e9  # widest sweep step accepted, so that a dip in Mu is not stepped over


def range_figures(path, span=STABILITY_BAND, max_step=MAX_STEP):
    """Band figures of one range, with Mu and Mu' over the whole span, which the file must cover."""
    network = read_two_port(path, *span)
    frequency = network.f
    s11, s21, s22 = (magnitude_db(network.s[:, row, column]) for row, column in ((0, 0), (1, 0), (1, 1)))
    try:
        require_step(frequency, max_step)
        mu_min, mu_frequency = band_min_at(frequency, mu_load(network), *span)
        return {
            "s21_min": band_min(frequency, s21, *BAND),
            "s21_max": band_max(frequency, s21, *BAND),
            "s21_spot": value_at(frequency, s21, SPOT, max_step),
            "s11_max": band_max(frequency, s11, *BAND),
            "s22_max": band_max(frequency, s22, *BAND),
            "mu_min": mu_min,
            "mu_frequency": mu_frequency,
            "mup_min": band_min(frequency, mu_source(network), *span),
        }
    except ValueError as error:
        raise InputError(path, str(error)) from error


def measure(folder):
    high = range_figures(folder / "sp_hi.s2p")
    low = range_figures(folder / "sp_lo.s2p")
    return {
        "s21_hi_min_db": high["s21_min"],
        "s11_hi_max_db": high["s11_max"],
        "s11_lo_max_db": low["s11_max"],
        "drop_4g_db": high["s21_spot"] - low["s21_spot"],
        "mu_hi_min": high["mu_min"],
        "mu_lo_min": low["mu_min"],
        "s21_lo_min_db": low["s21_min"],
        "s21_hi_max_db": high["s21_max"],
        "s22_hi_max_db": high["s22_max"],
        "s22_lo_max_db": low["s22_max"],
        "mup_hi_min": high["mup_min"],
        "mup_lo_min": low["mup_min"],
    }


if __name__ == "__main__":
    sys.exit(main("sp_figures", "S-parameter figures from sp_hi.s2p and sp_lo.s2p", measure))
