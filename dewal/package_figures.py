import sys

from dewal import noise_figures, sp_figures
from dewal.figures import main

FINE_STEP = 5e6  # the lead resonances can be a few tens of MHz wide
RANGES = ("hi", "lo")


def range_figures(folder, name):
    """One range's figures from its wide and fine sweeps and its noise spectrum."""
    wide = sp_figures.range_figures(folder / f"wide_{name}.s2p")
    fine = sp_figures.range_figures(folder / f"fine_{name}.s2p", sp_figures.BAND, FINE_STEP)
    noise = noise_figures.range_figures(folder / f"noise_{name}.txt")
    stability = min((wide["mu_min"], wide["mu_frequency"]), (fine["mu_min"], fine["mu_frequency"]))
    return {
        "s21_min": fine["s21_min"],
        "s21_max": fine["s21_max"],
        "s21_spot": fine["s21_spot"],
        "s11_max": fine["s11_max"],
        "nf_max": noise["nf_max"],
        "mu_min": stability[0],
        "mu_frequency": stability[1],
    }


def measure(folder):
    high, low = (range_figures(folder, name) for name in RANGES)
    return {
        "pkg_s21_hi_min_db": high["s21_min"],
        "pkg_s11_hi_max_db": high["s11_max"],
        "pkg_s11_lo_max_db": low["s11_max"],
        "pkg_nf_hi_max_db": high["nf_max"],
        "pkg_drop_4g_db": high["s21_spot"] - low["s21_spot"],
        "pkg_mu_hi_min": high["mu_min"],
        "pkg_mu_lo_min": low["mu_min"],
        "pkg_s21_hi_max_db": high["s21_max"],
        "pkg_s21_lo_min_db": low["s21_min"],
        "pkg_nf_lo_max_db": low["nf_max"],
        "pkg_mu_hi_min_ghz": high["mu_frequency"] / 1e9,
        "pkg_mu_lo_min_ghz": low["mu_frequency"] / 1e9,
    }


if __name__ == "__main__":
    sys.exit(main("package_figures", "package figures from the wide, fine and noise files of both ranges", measure))
