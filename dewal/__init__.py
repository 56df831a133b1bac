from dewal.band import band_max, band_min, magnitude_db, value_at
from dewal.errors import InputError
from dewal.noise import noise_factor, noise_figure_db, read_noise_spectrum
from dewal.stability import mu_load, mu_source, rollett_k
from dewal.tone import ToneFit, available_power_dbm, emf_amplitude, fit_single_tone, fundamental
from dewal.touchstone import read_two_port

__all__ = [
    "InputError",
    "ToneFit",
    "available_power_dbm",
    "band_max",
    "band_min",
    "emf_amplitude",
    "fit_single_tone",
    "fundamental",
    "magnitude_db",
    "mu_load",
    "mu_source",
    "noise_factor",
    "noise_figure_db",
    "read_noise_spectrum",
    "read_two_port",
    "rollett_k",
    "value_at",
]
