from dataclasses import dataclass

import numpy as np

from safegain import iip3, model, tran
from safegain.benchrun import BenchError, read_columns
from safegain.modeldecks import CENTRE, LEVELS_DBM, SETTLED_TIME, STOP_TIME, TONE_NODES, WINDOW_PERIODS, tone_name


def window_mean(time, voltage, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (stop - start))


def settled_phasors(path):
    """Fundamentals of the saved nodes once the gate bias has settled.

    The gate is fed through the 28 kohm bias resistor with about 5 pF
    around it, so the small shift that the tone's onset leaves on its bias
    takes longer than the run to decay. Every window's phasor is regressed
    on the mean voltage across that resistor, and the phasor at zero
    voltage, where the gate bias is back at rest, is kept.
    """
    time, data = read_columns(path, len(TONE_NODES))
    gate, reference = data[:, 1].real, data[:, -1].real
    period = 1 / CENTRE
    starts = SETTLED_TIME + period * WINDOW_PERIODS * np.arange(int((STOP_TIME - SETTLED_TIME) * CENTRE / WINDOW_PERIODS))
    if len(starts) < 3:
        raise BenchError(f"{path}: fewer than three windows after {SETTLED_TIME:g} s")
    offsets = np.array([window_mean(time, gate - reference, s, s + WINDOW_PERIODS * period) for s in starts])
    design = np.column_stack([np.ones(len(starts)), offsets]).astype(complex)
    phasors = []
    for column in range(len(TONE_NODES) - 1):
        windows = np.array([
            tran.fundamental_phasor(time, data[:, column].real, CENTRE, s, s + WINDOW_PERIODS * period) for s in starts
        ])
        (at_rest, _), *_ = np.linalg.lstsq(design, windows, rcond=None)
        phasors.append(complex(at_rest))
    return np.array(phasors), offsets


@dataclass
class Distortion:
    levels_dbm: np.ndarray
    phasors: np.ndarray
    fit: iip3.CubicFit
    check: iip3.TopLevelCheck
    nodes: dict


def reduce_tones(folder, levels=LEVELS_DBM):
    """Cubic fit of rfout over the levels, and of every saved node for the record."""
    levels = np.asarray(levels, dtype=float)
    phasors = np.array([settled_phasors(folder / f"{tone_name(level)}.txt")[0] for level in levels])
    amplitudes = tran.available_voltage(levels)
    fit = iip3.fit_cubic(amplitudes, phasors[:, 0])
    check = iip3.top_level_check(amplitudes, phasors[:, 0])
    nodes = {name: iip3.fit_cubic(amplitudes, phasors[:, column]) for column, name in enumerate(TONE_NODES[:-1])}
    return Distortion(levels, phasors[:, 0], fit, check, nodes)


def lg_intercept(folder, a1, levels=LEVELS_DBM):
    """Low-gain intercept from the model's linear gain and the tones' cubic term."""
    distortion = reduce_tones(folder, levels)
    return model.intercept_dbm(a1, distortion.fit.a3), distortion
