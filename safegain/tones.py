import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safegain import iip3, model, tran
from safegain.benchrun import BenchError, read_columns, run
from safegain.modeldecks import (
    CENTRE, LEVELS_DBM, SETTLED_TIME, SPICEINIT, STOP_TIME, TONE_NODES, WINDOW_PERIODS, tone_deck, tone_name,
)
from safegain.report import Parser, UsageError, figure_lines
from safegain.wrdata import parse_number

WINDOW = WINDOW_PERIODS / CENTRE

# ways of taking a tone's settled phasor from its windows
REDUCTIONS = ("regression", "mean", "last")
DEFAULT_REDUCTION = "last"


def window_mean(time, voltage, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (stop - start))


@dataclass
class Windows:
    """Windows of ten periods of one tone, with the mean voltage across Rg in each."""

    starts: np.ndarray
    offsets: np.ndarray
    phasors: np.ndarray

    def drift(self):
        """Straight-line change per window of the offset and of every node's phasor."""
        steps = np.arange(len(self.starts), dtype=float)
        design = np.column_stack([np.ones_like(steps), steps])
        offset_step = np.linalg.lstsq(design, self.offsets, rcond=None)[0][1]
        phasor_step = np.linalg.lstsq(design.astype(complex), self.phasors, rcond=None)[0][1]
        return float(offset_step), phasor_step

    def rfout_drift(self):
        """Change per window of rfout's phasor, relative to its mean."""
        return abs(self.drift()[1][0]) / abs(self.phasors[:, 0].mean())


def tone_windows(path, start=SETTLED_TIME, stop=None):
    """Windows from start up to stop, by default up to the last time in the file."""
    time, data = read_columns(path, len(TONE_NODES))
    if stop is None:
        stop = time[-1]
    elif stop > time[-1] + 0.01 * WINDOW:
        raise BenchError(f"{path}: ends at {time[-1]:g} s, before {stop:g} s")
    count = int(np.floor((stop - start) / WINDOW + 1e-6))
    if count < 3:
        raise BenchError(f"{path}: fewer than three windows from {start:g} to {stop:g} s")
    starts = start + WINDOW * np.arange(count)

    # the phasors need only the span of the windows
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    last = int(np.searchsorted(time, starts[-1] + WINDOW)) + 1
    time, data = time[first:last], data[first:last].real

    offset = data[:, 1] - data[:, -1]
    offsets = np.array([window_mean(time, offset, begin, begin + WINDOW) for begin in starts])
    phasors = np.array([
        [tran.fundamental_phasor(time, data[:, column], CENTRE, begin, begin + WINDOW) for column in range(len(TONE_NODES) - 1)]
        for begin in starts
    ])
    return Windows(starts, offsets, phasors)


def settle(windows, reduction=DEFAULT_REDUCTION):
    """Settled phasor of every node but the bias line, rfout first.

    last: the last window alone, the one nearest the settled state.
    mean: the mean of the windows. regression: each window's phasor is
    regressed on the mean voltage across Rg, and the phasor at zero voltage
    is kept. The regression assumes that the gain moves with the gate's
    offset alone, which the bench's tones do not bear out, so it read the
    cubic term about 3 % smaller than long tones that had settled.
    """
    if reduction == "regression":
        # below a nanovolt the spread is the rounding of the printed voltages
        if np.ptp(windows.offsets) < 1e-9:
            raise BenchError("the offset across Rg is the same in every window, so there is nothing to regress on")
        design = np.column_stack([np.ones_like(windows.offsets), windows.offsets]).astype(complex)
        return np.linalg.lstsq(design, windows.phasors, rcond=None)[0][0]
    if reduction == "mean":
        return windows.phasors.mean(axis=0)
    if reduction == "last":
        return windows.phasors[-1]
    raise ValueError(f"no reduction {reduction!r}, only {', '.join(REDUCTIONS)}")


def settled_phasors(path, reduction=DEFAULT_REDUCTION, start=SETTLED_TIME, stop=None):
    windows = tone_windows(path, start, stop)
    return settle(windows, reduction), windows.offsets


@dataclass
class Distortion:
    levels_dbm: np.ndarray
    phasors: np.ndarray
    fit: iip3.CubicFit
    check: iip3.TopLevelCheck
    nodes: dict


def fit_windows(levels, windows, reduction=DEFAULT_REDUCTION):
    """Cubic fit of rfout over the levels, and of every saved node for the record."""
    levels = np.asarray(levels, dtype=float)
    counts = {len(tone.starts) for tone in windows}
    if len(counts) > 1:
        raise BenchError(f"the tones hold {', '.join(str(count) for count in sorted(counts))} windows, so they end at different times")
    phasors = np.array([settle(tone, reduction) for tone in windows])
    amplitudes = tran.available_voltage(levels)
    fit = iip3.fit_cubic(amplitudes, phasors[:, 0])
    # leaving the top level out needs four levels or more
    check = iip3.top_level_check(amplitudes, phasors[:, 0]) if len(levels) > 3 else None
    nodes = {name: iip3.fit_cubic(amplitudes, phasors[:, column]) for column, name in enumerate(TONE_NODES[:-1])}
    return Distortion(levels, phasors[:, 0], fit, check, nodes)


def reduce_tones(folder, levels=LEVELS_DBM, reduction=DEFAULT_REDUCTION, start=SETTLED_TIME, stop=None):
    windows = [tone_windows(Path(folder) / f"{tone_name(level)}.txt", start, stop) for level in levels]
    return fit_windows(levels, windows, reduction)


def lg_intercept(folder, a1, levels=LEVELS_DBM, reduction=DEFAULT_REDUCTION):
    """Low-gain intercept from the model's linear gain and the tones' cubic term."""
    distortion = reduce_tones(folder, levels, reduction)
    return model.intercept_dbm(a1, distortion.fit.a3), distortion


# long tones and records

TONE_FILE = re.compile(r"tone_(\d+(?:p\d+)?)dbm\.txt")


def tone_files(folders):
    """Tone files of the folders with their levels, lowest level first."""
    found = {}
    for folder in folders:
        names = sorted(path.name for path in Path(folder).glob("tone_*.txt"))
        if not names:
            raise BenchError(f"{folder}: no tone file")
        for name in names:
            match = TONE_FILE.fullmatch(name)
            if match is None:
                raise BenchError(f"{folder}/{name}: not a tone file name")
            level = -float(match[1].replace("p", "."))
            if level in found:
                raise BenchError(f"{folder}/{name}: a second tone at {level:g} dBm")
            found[level] = Path(folder) / name
    if len(found) < 3:
        raise BenchError("three levels or more are needed")
    return sorted(found.items())


def drift_words(windows):
    offset_step, _ = windows.drift()
    return (f"offset {np.mean(windows.offsets) * 1e6:.3f} uV, moving {offset_step * 1e6:+.3f} uV a window,"
            f" rfout moving {windows.rfout_drift():.2e} a window")


def model_gain_db(path):
    """Low-gain gain that the model bench printed into its log."""
    for line in Path(path).read_text().splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if equals and name == "lg_gain_db":
            return parse_number(value)
    raise BenchError(f"{path}: no lg_gain_db")


def fit_lines(folders, start, stop, levels=None, model_log=None):
    gain_db = None if model_log is None else model_gain_db(model_log)
    found = tone_files(folders)
    if levels is not None:
        chosen = dict(found)
        missing = [level for level in levels if level not in chosen]
        if missing:
            raise BenchError(f"no tone at {', '.join(f'{level:g}' for level in missing)} dBm")
        found = [(level, chosen[level]) for level in sorted(levels)]

    span = f"from {start * 1e9:g} ns to " + ("the end" if stop is None else f"{stop * 1e9:g} ns")
    windows = [tone_windows(path, start, stop) for _, path in found]
    lines = [f"{len(windows[0].starts)} windows {span}, {', '.join(f'{level:g}' for level, _ in found)} dBm"]
    for (level, path), tone in zip(found, windows):
        lines.append(f"{path.parent.name}/{path.name}: {drift_words(tone)}")
    for reduction in REDUCTIONS:
        distortion = fit_windows([level for level, _ in found], windows, reduction)
        ratio = distortion.fit.a3 / distortion.fit.a1
        words = (f"{reduction}: iip3 {iip3.iip3_dbm(distortion.fit):.3f} dBm from the tones alone,"
                 f" a3/a1 {abs(ratio):.4g} /V^2 at {np.degrees(np.angle(ratio)):.1f} deg")
        if distortion.check is not None:
            words += f", a3 moves {distortion.check.change * 100:.2f} % without the top level"
        if gain_db is not None:
            words += f", iip3 {model.intercept_dbm(10 ** (gain_db / 20), distortion.fit.a3):.3f} dBm with the model's low gain"
        lines.append(words)
    return lines


def long_tone(stop, settled, options=None):
    """Run one low-gain tone of the command bench, level from --at level_dbm, and print its drift."""
    # modelbench imports this module, so its helper is imported here
    from safegain.modelbench import setting_from_environment

    setting = setting_from_environment()
    text = os.environ.get("SIGNOFF_LEVEL_DBM", "").strip()
    if not text:
        raise BenchError("not set: SIGNOFF_LEVEL_DBM (--at level_dbm=...)")
    level = parse_number(text)
    if not settled < stop:
        raise UsageError("--settled-ns must come before --stop-ns")

    (setting.folder / ".spiceinit").write_text(SPICEINIT)
    name = tone_name(level)
    deck = tone_deck(setting, level, stop) if options is None else tone_deck(setting, level, stop, options)
    run(setting.folder, name, deck)

    path = setting.folder / f"{name}.txt"
    early, late = tone_windows(path, SETTLED_TIME, STOP_TIME), tone_windows(path, settled)
    figures = []
    for label, windows in (("early", early), ("settled", late)):
        offset_step, _ = windows.drift()
        figures += [
            (f"{label}_offset_uv", float(np.mean(windows.offsets)) * 1e6),
            (f"{label}_offset_step_uv", offset_step * 1e6),
            (f"{label}_drift_ppm", windows.rfout_drift() * 1e6),
        ]
    figures.append(("settled_gain_db", tran.gain_db(settle(late, "mean")[0], level)))
    return figure_lines(figures, ".6g")


def _parser():
    parser = Parser(prog="python3 -m safegain.tones")
    commands = parser.add_subparsers(dest="command", required=True)

    long = commands.add_parser("long", help="one long tone of the command bench in $SIGNOFF_DIR")
    long.add_argument("--stop-ns", type=parse_number, required=True)
    long.add_argument("--settled-ns", type=parse_number, required=True, help="start of the settled end")
    long.add_argument("--options", help="ngspice options in place of the model bench's")

    fit = commands.add_parser("fit", help="cubic fit of the tones in the folders by every reduction")
    fit.add_argument("folders", nargs="+", type=Path)
    fit.add_argument("--start-ns", type=parse_number, default=SETTLED_TIME * 1e9)
    fit.add_argument("--stop-ns", type=parse_number, help="default: the end of the data")
    fit.add_argument("--levels", type=parse_number, nargs="+", help="dBm, default: every tone found")
    fit.add_argument("--model-log", type=Path, help="a model bench's log, whose lg_gain_db gives a1")
    return parser


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
        if options.command == "long":
            lines = long_tone(options.stop_ns * 1e-9, options.settled_ns * 1e-9, options.options)
        else:
            stop = None if options.stop_ns is None else options.stop_ns * 1e-9
            lines = fit_lines(options.folders, options.start_ns * 1e-9, stop, options.levels, options.model_log)
    except (BenchError, ValueError, OSError) as error:
        print(f"safegain.tones: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
