import sys

from dewal import noise_figures, sp_figures
from dewal.figures import main

RANGES = ("hi", "lo")


def range_figures(folder, name):
    """One range's figures from its wide and fine sweeps and its noise spectrum."""
    # The fine sweep's 5 MHz steps find the lead resonances, which can be a few tens of MHz wide.
    swept = sp_figures.swept_figures(folder / f"wide_{name}.s2p", folder / f"fine_{name}.s2p")
    noise = noise_figures.range_figures(folder / f"noise_{name}.txt")
    return {**swept, "nf_max": noise["nf_max"]}


def measure(folder):
    high, low = (range_figures(folder, name) for name in RANGES)
    band_noise = noise_figures.band_figures(folder / "band_noise_hi.txt")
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
        **sp_figures.band_figures(folder, "pkg_"),
        "pkg_band_nf_hi_max_db": band_noise["nf_max"],
    }


if __name__ == "__main__":
    sys.exit(main("package_figures", "package figures from the wide, fine and noise files of both ranges "
                  "and of the 2.4 GHz band", measure))
