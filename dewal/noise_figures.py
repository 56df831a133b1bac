import sys

from dewal.band import band_max, require_step, value_at
from dewal.errors import InputError
from dewal.figures import main
from dewal.noise import noise_figure_db, read_noise_spectrum

BAND = (3.1e9, 5.0e9)
SPOT = 4.0e9
MAX_STEP = 0.25e9

# 2.4 GHz band
BAND_2G4 = (2.4e9, 2.4835e9)
BAND_STEP = 5e6


def range_figures(path, band=BAND, max_step=MAX_STEP, spot=SPOT):
    frequency, density = read_noise_spectrum(path, *band)
    try:
        require_step(frequency, max_step)
        figure_db = noise_figure_db(density)
        figures = {"nf_max": band_max(frequency, figure_db, *band)}
        if spot is not None:
            figures["nf_spot"] = value_at(frequency, figure_db, spot, max_step)
        return figures
    except ValueError as error:
        raise InputError(path, str(error)) from error


def band_figures(path):
    return range_figures(path, BAND_2G4, BAND_STEP, None)


def measure(folder):
    high = range_figures(folder / "noise_hi.txt")
    low = range_figures(folder / "noise_lo.txt")
    band = band_figures(folder / "band_noise_hi.txt")
    return {
        "nf_hi_max_db": high["nf_max"],
        "nf_lo_max_db": low["nf_max"],
        "nf_hi_4g_db": high["nf_spot"],
        "band_nf_hi_max_db": band["nf_max"],
    }


if __name__ == "__main__":
    sys.exit(main("noise_figures", "noise figures from noise_hi.txt, noise_lo.txt and band_noise_hi.txt", measure))
