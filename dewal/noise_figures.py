import sys

from dewal.band import band_max, require_step, value_at
from dewal.errors import InputError
from dewal.figures import main
from dewal.noise import noise_figure_db, read_noise_spectrum

BAND = (3.1e9, 5.0e9)
SPOT = 4.0e9
MAX_STEP = 0.25e9


def range_figures(path):
    frequency, density = read_noise_spectrum(path, *BAND)
    try:
        require_step(frequency, MAX_STEP)
        figure_db = noise_figure_db(density)
        return {
            "nf_max": band_max(frequency, figure_db, *BAND),
            "nf_spot": value_at(frequency, figure_db, SPOT, MAX_STEP),
        }
    except ValueError as error:
        raise InputError(path, str(error)) from error


def measure(folder):
    high = range_figures(folder / "noise_hi.txt")
    low = range_figures(folder / "noise_lo.txt")
    return {
        "nf_hi_max_db": high["nf_max"],
        "nf_lo_max_db": low["nf_max"],
        "nf_hi_4g_db": high["nf_spot"],
    }


if __name__ == "__main__":
    sys.exit(main("noise_figures", "noise figures from noise_hi.txt and noise_lo.txt", measure))
