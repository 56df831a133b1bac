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

# 2.4 GHz band
BAND_2G4 = (2.4e9, 2.4835e9)
SPOT_2G4 = 2.44e9
FINE_STEP = 5e6


def range_figures(path, span=STABILITY_BAND, max_step=MAX_STEP, band=BAND, spot=SPOT):
    """Band figures of one range, with Mu and Mu' over the whole span, which the file must cover."""
    network = read_two_port(path, *span)
    frequency = network.f
    s11, s21, s22 = (magnitude_db(network.s[:, row, column]) for row, column in ((0, 0), (1, 0), (1, 1)))
    try:
        require_step(frequency, max_step)
        mu_min, mu_frequency = band_min_at(frequency, mu_load(network), *span)
        return {
            "s21_min": band_min(frequency, s21, *band),
            "s21_max": band_max(frequency, s21, *band),
            "s21_spot": value_at(frequency, s21, spot, max_step),
            "s11_max": band_max(frequency, s11, *band),
            "s22_max": band_max(frequency, s22, *band),
            "mu_min": mu_min,
            "mu_frequency": mu_frequency,
            "mup_min": band_min(frequency, mu_source(network), *span),
        }
    except ValueError as error:
        raise InputError(path, str(error)) from error


def swept_figures(wide_path, fine_path, band=BAND, spot=SPOT):
    """Band figures from a fine sweep over the band alone, with Mu and Mu' lowest over both sweeps."""
    wide = range_figures(wide_path)
    fine = range_figures(fine_path, band, FINE_STEP, band, spot)
    lowest = min((wide["mu_min"], wide["mu_frequency"]), (fine["mu_min"], fine["mu_frequency"]))
    return {**fine, "mu_min": lowest[0], "mu_frequency": lowest[1],
            "mup_min": min(wide["mup_min"], fine["mup_min"])}


def band_figures(folder, prefix=""):
    """The 2.4 GHz band's figures from band_wide_* and band_fine_* of both ranges."""
    high, low = (swept_figures(folder / f"band_wide_{name}.s2p", folder / f"band_fine_{name}.s2p",
                               BAND_2G4, SPOT_2G4) for name in ("hi", "lo"))
    figures = {
        "band_s21_hi_min_db": high["s21_min"],
        "band_s11_hi_max_db": high["s11_max"],
        "band_s11_lo_max_db": low["s11_max"],
        "band_drop_2g44_db": high["s21_spot"] - low["s21_spot"],
        "band_mu_hi_min": high["mu_min"],
        "band_mu_lo_min": low["mu_min"],
        "band_s22_hi_max_db": high["s22_max"],
    }
    return {prefix + name: value for name, value in figures.items()}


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
        **band_figures(folder),
    }


if __name__ == "__main__":
    sys.exit(main("sp_figures", "S-parameter figures from sp_hi.s2p, sp_lo.s2p and the band_wide and "
                  "band_fine files of both ranges", measure))
