import numpy as np

from safegain.band import BAND_START, BAND_STOP, CHANNELS
from safegain.wrdata import read_wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15
SOURCE_RESISTANCE = 50.0


def channel_centres():
    """Channel centres in Hz, evenly spaced from the band's first edge to its last."""
    return np.linspace(BAND_START, BAND_STOP, CHANNELS)


def read_noise(path):
    """Frequency and input-referred noise (V/sqrt(Hz)) from a wrdata file."""
    frequency, inoise = read_wrdata(path, "inoise_spectrum")
    if np.any(frequency <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    if np.any(inoise <= 0):
        raise ValueError(f"{path}: input-referred noise must be positive")
    return frequency, inoise


def noise_factor(inoise, temperature_celsius, resistance=SOURCE_RESISTANCE):
    """Noise factor for a source at 290 K from ngspice's input-referred noise.

    ngspice holds the source resistor at the circuit temperature, so its own
    noise is taken out at that temperature and put back at 290 K.
    """
    kelvin = temperature_celsius + ZERO_CELSIUS
    if not kelvin > 0:
        raise ValueError(f"temperature {temperature_celsius} C is below absolute zero")
    density = np.asarray(inoise, dtype=float) ** 2
    source = 4 * BOLTZMANN * kelvin * resistance
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * resistance
    return 1 + (density - source) / reference


def noise_figure_db(inoise, temperature_celsius, resistance=SOURCE_RESISTANCE):
    factor = noise_factor(inoise, temperature_celsius, resistance)
    if np.any(factor <= 0):
        raise ValueError("noise below the source resistor's own noise")
    return 10 * np.log10(factor)


def channel_noise_figure_db(frequency, inoise, temperature_celsius, channels=None):
    """Noise figure at the channel centres.

    The noise power density is interpolated linearly in frequency, so a
    sweep that lists the channel centres gives their values unchanged.
    """
    if channels is None:
        channels = channel_centres()
    frequency = np.asarray(frequency, dtype=float)
    channels = np.asarray(channels, dtype=float)
    slack = 1e-9 * channels.max()
    if channels.min() < frequency[0] - slack or channels.max() > frequency[-1] + slack:
        raise ValueError(
            f"noise data from {frequency[0]:g} to {frequency[-1]:g} Hz"
            f" do not cover {channels.min():g} to {channels.max():g} Hz"
        )
    clipped = np.clip(channels, frequency[0], frequency[-1])
    density = np.interp(clipped, frequency, np.asarray(inoise, dtype=float) ** 2)
    return noise_figure_db(np.sqrt(density), temperature_celsius)
