import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import find_peaks

from safegain.wrdata import numeric_table, read_printed, read_wrdata

HALF_POWER_DB = 10 * math.log10(2)

# a maximum must stand this far above its surroundings on both sides to be a peak, so that
# solver ripple on a flank never makes one
RIPPLE_DB = 0.05

# the sampled top reads low and the -3 dB point far between coarse samples, both of which
# lower the Q, so a peak narrower than this many sweep steps is refused rather than judged
LEAST_STEPS = 4

# a deviation that turns back by less than this part of its largest value is still rising
RETREAT = 0.02

STEP = ("step_ns", "step_ma", "edge_ps", "stop_ns")


class SupplyError(ValueError):
    pass


@dataclass
class Peak:
    frequency: float
    magnitude: float
    q: float
    lower: float | None
    upper: float | None


@dataclass
class Ring:
    peak_time: float
    peak: float
    ring: float

    @property
    def ratio(self):
        return self.ring / self.peak


# reading

def read_impedance(path):
    """Frequency and complex impedance of an ac run of a 1 A injection, from wrdata."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SupplyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SupplyError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if len(rows) < 3:
        raise SupplyError(f"{path}: {len(rows)} rows of data, a sweep needs more")
    values = numeric_table(path, rows, 3, SupplyError, " (frequency, real, imaginary)")

    frequency = values[:, 0]
    impedance = values[:, 1] + 1j * values[:, 2]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SupplyError(f"{path}: frequencies must be positive and increasing")
    if np.any(impedance == 0):
        raise SupplyError(f"{path}: the impedance is zero at some frequency")
    return frequency, impedance


def read_step(folder):
    """The step's timing from stimulus.txt, in seconds and amperes, and the node's waveform."""
    values = read_printed(folder / "stimulus.txt", STEP)
    start = values["step_ns"] * 1e-9
    if not 0 < start < values["stop_ns"] * 1e-9:
        raise SupplyError(f"{folder / 'stimulus.txt'}: the step at {values['step_ns']:g} ns is not inside the run")
    time, voltage = read_wrdata(folder / "step_hg.txt")
    return start, time, voltage


# peaks of the impedance

def _top(log_frequency, level, index):
    # vertex of the parabola through the top sample and its neighbours, never below the sample
    if index == 0 or index == len(level) - 1:
        return log_frequency[index], level[index]
    x = log_frequency[index - 1:index + 2]
    y = level[index - 1:index + 2]
    curvature = (y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])
    if curvature >= 0:
        return x[1], y[1]
    coefficients = np.polyfit(x, y, 2)
    vertex = min(max(-coefficients[1] / (2 * coefficients[0]), x[0]), x[2])
    height = np.polyval(coefficients, vertex)
    if height < y[1]:
        return x[1], y[1]
    return vertex, height


def _side(log_frequency, level, index, bound, top, height):
    """Log-frequency where the level first falls to height - 3 dB between index and bound."""
    direction = 1 if bound > index else -1
    target = height - HALF_POWER_DB
    for sample in range(index + direction, bound + direction, direction):
        if level[sample] <= target:
            steps = abs(sample - index)
            if steps < LEAST_STEPS:
                raise SupplyError(
                    f"the peak at {math.exp(top) * 1e-9:.4f} GHz falls 3 dB within {steps} sweep steps,"
                    f" {LEAST_STEPS} are needed, so the sweep needs more points"
                )
            before = sample - direction
            fraction = (level[before] - target) / (level[before] - level[sample])
            return log_frequency[before] + fraction * (log_frequency[sample] - log_frequency[before])
    return None


def impedance_peaks(frequency, impedance, lowest):
    """Every peak of |Z| at or above the frequency lowest, each with its Q.

    A peak is an interior maximum that stands RIPPLE_DB or more above the lowest point on each
    side before higher ground or the end of the sweep. Each side is searched for its -3 dB point
    only up to the valley next to the peak, the lowest point between it and the next peak. The Q
    is the peak's frequency over the width between its -3 dB points. Where one side does not
    fall 3 dB before its valley or the end of the sweep, that side adds no width, so the Q can
    only come out higher than any width that the missing point would give.
    """
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(impedance)))
    log_frequency = np.log(frequency)

    indices, _ = find_peaks(level, prominence=RIPPLE_DB)
    valleys = [0]
    for left, right in zip(indices[:-1], indices[1:]):
        valleys.append(left + int(np.argmin(level[left:right + 1])))
    valleys.append(len(level) - 1)

    peaks = []
    for number, index in enumerate(indices):
        if frequency[index] < lowest:
            continue
        top, height = _top(log_frequency, level, index)
        centre = math.exp(top)
        lower = _side(log_frequency, level, index, valleys[number], top, height)
        upper = _side(log_frequency, level, index, valleys[number + 1], top, height)
        if lower is None and upper is None:
            raise SupplyError(
                f"the peak at {centre * 1e-9:.4f} GHz stands less than 3 dB above the valleys"
                " on both sides, so no -3 dB width can be taken"
            )
        lower = None if lower is None else math.exp(lower)
        upper = None if upper is None else math.exp(upper)
        width = (centre if upper is None else upper) - (centre if lower is None else lower)
        peaks.append(Peak(frequency=centre, magnitude=10 ** (height / 20), q=centre / width, lower=lower, upper=upper))
    return peaks


def worst_peak(frequency, impedance, lowest):
    if frequency[0] >= lowest or frequency[-1] <= lowest:
        raise SupplyError(
            f"the sweep from {frequency[0] * 1e-9:g} to {frequency[-1] * 1e-9:g} GHz does not reach"
            f" both sides of {lowest * 1e-9:g} GHz"
        )
    peaks = impedance_peaks(frequency, impedance, lowest)
    if not peaks:
        raise SupplyError(f"|Z| has no peak above {lowest * 1e-9:g} GHz")
    return max(peaks, key=lambda peak: peak.q)


# ring after a current step

def ring(time, voltage, start, delay, window):
    """First peak of the node's deviation after a step at start, and the ring delay after it.

    The deviation is taken from the last sample at or before the step, so a settled shift counts
    as ring. The first peak is the largest deviation reached before the deviation first falls
    back by RETREAT of it. The ring is the largest deviation from delay to delay + window after
    the first peak.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time[0] >= start:
        raise SupplyError(f"the waveform starts at {time[0]:g} s, not before the step at {start:g} s")
    if not delay > 0 or not window > 0:
        raise SupplyError("the ring's delay and window must be positive")

    last = int(np.searchsorted(time, start, side="right")) - 1
    base = voltage[last]
    before = np.abs(voltage[:last + 1] - base).max()
    after = time > time[last]
    times = time[after]
    deviation = np.abs(voltage[after] - base)

    # first peak, where noise no larger than the deviation before the step cannot end the rise
    largest = np.maximum.accumulate(deviation)
    fall = largest - deviation
    turned = np.flatnonzero((fall > RETREAT * largest) & (fall > 2 * before))
    if not len(turned):
        raise SupplyError("the deviation never turns back after the step")
    peak_index = int(np.argmax(deviation[:turned[0]]))
    peak_time = times[peak_index]
    peak = float(deviation[peak_index])
    if not peak > 0:
        raise SupplyError("the node does not move after the step")

    # ring
    begin, end = peak_time + delay, peak_time + delay + window
    if time[-1] < end:
        raise SupplyError(
            f"the run ends at {time[-1] * 1e9:.3f} ns, before the ring's window ends at {end * 1e9:.3f} ns"
        )
    inside = (times > begin) & (times < end)
    edges = np.abs(np.interp([begin, end], time, voltage) - base)
    ringing = float(max(deviation[inside].max(initial=0.0), edges.max()))
    return Ring(peak_time=float(peak_time - start), peak=peak, ring=ringing)


# figures of the vdd_core bench

def reduce_vdd_core(folder, lowest, delay, window):
    folder = Path(folder)
    figures = []
    for mode in ("hg", "lg"):
        frequency, impedance = read_impedance(folder / f"z_{mode}.txt")
        peak = worst_peak(frequency, impedance, lowest)
        figures += [(f"{mode}_vdd_q", peak.q), (f"{mode}_vdd_q_ghz", peak.frequency * 1e-9)]

    start, time, voltage = read_step(folder)
    result = ring(time, voltage, start, delay, window)
    figures += [
        ("hg_vdd_ring", result.ratio),
        ("hg_vdd_step_peak_mv", result.peak * 1e3),
        ("hg_vdd_ring_mv", result.ring * 1e3),
    ]
    return figures
