import numpy as np

from safegain.band import BAND

STABILITY_SPAN = (0.1e9, 10e9)
SOURCE_IMPEDANCE = 50.0
LOAD_IMPEDANCE = 500.0


class BandError(ValueError):
    pass


def renormalize(network, z_in=SOURCE_IMPEDANCE, z_out=LOAD_IMPEDANCE):
    """Return a copy of a two-port with port references (z_in, z_out)."""
    result = network.copy()
    result.renormalize([z_in, z_out])
    return result


def _references(network):
    z0 = np.asarray(network.z0)
    if np.any(np.abs(z0.imag) > 1e-9 * np.abs(z0.real)) or np.any(z0.real <= 0):
        raise ValueError("reference impedances must be real and positive")
    return z0[:, 0].real, z0[:, 1].real


def voltage_gain_db(network):
    """Port-2 voltage over the available source voltage, in dB.

    The available source voltage is half the source EMF, and port 2 is
    loaded by its own reference impedance.
    """
    z1, z2 = _references(network)
    return 20 * np.log10(np.abs(network.s[:, 1, 0])) + 10 * np.log10(z2 / z1)


def s11_db(network):
    return 20 * np.log10(np.abs(network.s[:, 0, 0]))


def _terms(network):
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def mu(network):
    """Edwards-Sinsky stability factor seen from the load side."""
    s11, s12, s21, s22, delta = _terms(network)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def _check_reach(frequency, start, stop):
    # allow for the rounding of printed frequencies at the edges
    slack = 1e-9 * stop
    if len(frequency) == 0:
        raise BandError(f"no points from {start:g} to {stop:g} Hz")
    if frequency.min() > start + slack or frequency.max() < stop - slack:
        raise BandError(
            f"data from {frequency.min():g} to {frequency.max():g} Hz"
            f" do not reach both edges of {start:g} to {stop:g} Hz"
        )
    return slack


def band_extremes(frequency, values, start=BAND[0], stop=BAND[1]):
    """Least and greatest of values at the points from start to stop inclusive.

    The data must reach both edges, so that a sweep cut short is not judged
    on part of the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    slack = _check_reach(frequency, start, stop)
    inside = (frequency >= start - slack) & (frequency <= stop + slack)
    if not np.any(inside):
        raise BandError(f"no points from {start:g} to {stop:g} Hz")

    selected = values[inside]
    if not np.all(np.isfinite(selected)):
        raise BandError(f"non-finite value from {start:g} to {stop:g} Hz")
    return float(selected.min()), float(selected.max())


def least_mu(network, span=STABILITY_SPAN):
    """Least mu of a sweep and the frequency where it sits.

    The sweep must cover span, so that a run cut short is not judged on part
    of it. A wider sweep is judged at all its points.
    """
    frequency = np.asarray(network.f, dtype=float)
    values = mu(network)
    _check_reach(frequency, *span)
    if not np.all(np.isfinite(values)):
        raise BandError(f"non-finite mu from {frequency.min():g} to {frequency.max():g} Hz")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])
