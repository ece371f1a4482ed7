import numpy as np

from safegain.wrdata import read_wrdata

SOURCE_RESISTANCE = 50.0


class WindowError(ValueError):
    pass


def read_waveform(path):
    return read_wrdata(path)


def available_voltage(power_dbm, resistance=SOURCE_RESISTANCE):
    """Peak voltage that a matched load sees from a source of this available power."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def whole_periods(start, stop, frequency):
    periods = (stop - start) * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > 1e-6:
        raise WindowError(f"window {start:g} to {stop:g} s is {periods:.6f} periods, not a whole number")
    return count


def trim_to_periods(start, stop, frequency):
    """Latest stop that keeps a whole number of periods from start."""
    count = int(np.floor((stop - start) * frequency + 1e-6))
    if count < 1:
        raise WindowError(f"window {start:g} to {stop:g} s is shorter than one period")
    return start + count / frequency


def _window_integrals(time, voltage, omega, edges):
    # v is taken as linear between samples, and the integral of
    # v(t) exp(-j omega t) over every interval is then exact in closed form
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise WindowError("time and voltage must be equal 1-d arrays of two samples or more")
    if np.any(np.diff(time) <= 0):
        raise WindowError("time does not increase")

    # edges must lie in the data, give or take the rounding of printed times
    slack = 1e-6 * (edges[-1] - edges[0]) / max(len(edges) - 1, 1)
    if edges[0] < time[0] - slack or edges[-1] > time[-1] + slack:
        raise WindowError(
            f"window {edges[0]:g} to {edges[-1]:g} s is not inside the data"
            f" ({time[0]:g} to {time[-1]:g} s)"
        )
    edges = np.clip(edges, time[0], time[-1])

    # split the samples at the edges
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.union1d(time[inside], edges)
    values = np.interp(grid, time, voltage)
    positions = np.searchsorted(grid, edges)

    step = np.diff(grid)
    slope = np.diff(values) / step
    first = np.exp(-1j * omega * grid[:-1])
    last = np.exp(-1j * omega * grid[1:])
    pieces = (
        1j * values[:-1] * (last - first) / omega
        + slope * (1j * step * last / omega + (last - first) / omega**2)
    )
    return np.add.reduceat(pieces[: positions[-1]], positions[:-1])


def fundamental_phasor(time, voltage, frequency, start, stop):
    """Complex peak amplitude X of the fundamental, v ~ Re(X exp(j w t)).

    The phase is referred to t = 0, not to the start of the window. The
    window from start to stop must hold a whole number of periods.

    Note that the linear interpolation lowers the amplitude by about
    (w h)**2 / 12 for a time step h, which is 0.003 dB at 100 steps a period.
    """
    whole_periods(start, stop, frequency)
    omega = 2 * np.pi * frequency
    integral = _window_integrals(time, voltage, omega, np.array([start, stop], dtype=float))[0]
    return 2 * integral / (stop - start)


def gain_db(phasor, power_dbm, resistance=SOURCE_RESISTANCE):
    """Fundamental amplitude over the available source voltage, in dB."""
    return float(20 * np.log10(np.abs(phasor) / available_voltage(power_dbm, resistance)))


def settling(time, voltage, frequency, edge, stop, final_periods, tolerance_db=0.1):
    """Time (s) from edge until the fundamental stays within tolerance_db of its final amplitude.

    The amplitude is taken over each period from edge up to stop, and the
    final amplitude is its mean over the last final_periods periods. The
    time is the end of the last period outside the tolerance, measured from
    edge, and zero when none is outside.
    """
    count = int(np.floor((stop - edge) * frequency + 1e-6))
    if final_periods < 1 or count < final_periods + 1:
        raise WindowError(
            f"{count} periods from {edge:g} to {stop:g} s, more than {final_periods} needed"
        )

    omega = 2 * np.pi * frequency
    edges = edge + np.arange(count + 1) / frequency
    amplitudes = np.abs(2 * frequency * _window_integrals(time, voltage, omega, edges))
    final = float(np.mean(amplitudes[-final_periods:]))
    if not final > 0:
        raise WindowError("no fundamental after the edge")

    error_db = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(error_db > tolerance_db)
    return float(edges[outside[-1] + 1] - edge) if len(outside) else 0.0
