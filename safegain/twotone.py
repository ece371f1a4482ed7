import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safegain import tran
from safegain.report import Parser, UsageError, figure_lines
from safegain.wrdata import parse_number, read_wrdata

WAVEFORM = "two_tone.txt"
LOAD_RESISTANCE = 500.0

FIGURES = (
    "pin_dbm", "gain_db", "out_low_dbm", "out_high_dbm", "im3_lower_dbm", "im3_upper_dbm",
    "iip3_lower_dbm", "iip3_upper_dbm", "settle_tone_db", "settle_im3_db",
)


def intermod_frequencies(low, high):
    """Lower and upper third-order products of two tones."""
    return 2 * low - high, 2 * high - low


def tone_phasors(time, voltage, frequencies, start, stop):
    """Complex peak amplitudes at each frequency, every one a whole number of periods in the window."""
    for frequency in frequencies:
        tran.whole_periods(start, stop, frequency)
    return np.array([tran.fundamental_phasor(time, voltage, frequency, start, stop) for frequency in frequencies])


def dbm(peak, resistance):
    return float(10 * np.log10(np.abs(peak) ** 2 / (2 * resistance) / 1e-3))


@dataclass
class Products:
    """Source tones (open circuit) and output tones and products of one window."""

    source: np.ndarray
    output: np.ndarray
    source_resistance: float = tran.SOURCE_RESISTANCE
    load_resistance: float = LOAD_RESISTANCE

    def input_dbm(self):
        # a matched load sees half the open-circuit voltage
        return [dbm(peak / 2, self.source_resistance) for peak in self.source]

    def output_dbm(self):
        return [dbm(peak, self.load_resistance) for peak in self.output]

    def gain_db(self):
        return [float(20 * np.log10(abs(out) / (abs(source) / 2))) for out, source in zip(self.output[:2], self.source)]

    def intercepts_dbm(self):
        """Input intercept from the lower product with the low tone and the upper product with the high tone."""
        inputs, outputs = self.input_dbm(), self.output_dbm()
        return [inputs[tone] + (outputs[tone] - outputs[2 + tone]) / 2 for tone in (0, 1)]


def measure(time, source, output, low, high, start, stop, balance_db=0.1):
    frequencies = (low, high, *intermod_frequencies(low, high))
    source_tones = tone_phasors(time, source, frequencies[:2], start, stop)
    output_tones = tone_phasors(time, output, frequencies, start, stop)

    if not np.all(np.abs(source_tones) > 0):
        raise ValueError(f"no source tone at {low:g} or {high:g} Hz")
    imbalance = abs(20 * np.log10(abs(source_tones[0]) / abs(source_tones[1])))
    if imbalance > balance_db:
        raise ValueError(f"the source tones differ by {imbalance:.3f} dB, more than {balance_db} dB")
    if not np.all(np.abs(output_tones) > 0):
        raise ValueError("an output tone or product is exactly zero")
    return Products(source_tones, output_tones)


def reduce_folder(folder, low, high, window, shift):
    path = Path(folder) / WAVEFORM
    time, output = read_wrdata(path, "v(rfout)")
    source = read_wrdata(path, "v(src)")[1]
    start, stop = window

    first = measure(time, source, output, low, high, start, stop)
    later = measure(time, source, output, low, high, start + shift, stop + shift)

    # settling: the same periodic state must give the same magnitudes one shift later
    change = np.abs(20 * np.log10(np.abs(later.output) / np.abs(first.output)))
    outputs, intercepts = first.output_dbm(), first.intercepts_dbm()
    values = [
        first.input_dbm()[0], first.gain_db()[0], *outputs, *intercepts,
        float(change[:2].max()), float(change[2:].max()),
    ]
    return list(zip(FIGURES, values))


def read_figures(path):
    """Figures that the reduction printed into a run's post.log, every one of them."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise ValueError(f"{path}: no such file") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in FIGURES or name in figures:
            raise ValueError(f"{path}:{number}: not a figure of this reduction: {line.strip()!r}")
        try:
            figures[name] = parse_number(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {value!r}") from None
    if missing := [name for name in FIGURES if name not in figures]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def slopes(levels):
    """Rise of each output per dB of input between neighbouring levels, levels being (name, figures) pairs."""
    ordered = sorted(levels, key=lambda level: level[1]["pin_dbm"])
    steps = []
    for (name, lower), (other, upper) in zip(ordered, ordered[1:]):
        rise = upper["pin_dbm"] - lower["pin_dbm"]
        if rise < 1:
            raise ValueError(f"{name} and {other} are less than 1 dB apart")
        steps.append((name, other, {
            key: (upper[key] - lower[key]) / rise for key in ("out_low_dbm", "im3_lower_dbm", "im3_upper_dbm")
        }))
    return steps


def _parser():
    parser = Parser(prog="python3 -m safegain.twotone")
    commands = parser.add_subparsers(dest="command", required=True)

    reduce = commands.add_parser("reduce", help="figures of the run in $SIGNOFF_DIR")
    reduce.add_argument("--tones", type=parse_number, nargs=2, required=True, metavar=("LOW", "HIGH"), help="Hz")
    reduce.add_argument("--window-ns", type=parse_number, nargs=2, required=True, metavar=("START", "STOP"))
    reduce.add_argument("--shift-ns", type=parse_number, required=True, help="offset of the settling window (ns)")

    levels = commands.add_parser("levels", help="settling of each run and slopes between the runs of one corner, from their post.log")
    levels.add_argument("folders", nargs="+", type=Path)
    levels.add_argument("--settle-db", type=parse_number, required=True, help="largest settle_im3_db allowed")
    return parser


def _reduce(options):
    low, high = options.tones
    if not (0 < low < high and math.isfinite(high)):
        raise UsageError("--tones takes two frequencies, the lower first")
    if not options.shift_ns > 0:
        raise UsageError("--shift-ns must be positive")
    window = [value * 1e-9 for value in options.window_ns]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

    with np.errstate(divide="ignore", invalid="ignore"):
        figures = reduce_folder(folder, low, high, window, options.shift_ns * 1e-9)
    return figure_lines(figures), 0


def _levels(options):
    levels = [(folder.name, read_figures(folder / "post.log")) for folder in options.folders]

    unsettled = [name for name, figures in levels if figures["settle_im3_db"] > options.settle_db]
    if unsettled:
        lines = [f"{name}: not settled, an IM3 product moved more than {options.settle_db:g} dB between the windows" for name in unsettled]
    else:
        names = ", ".join(name for name, _ in levels)
        lines = [f"{names}: settled, no IM3 product moved more than {options.settle_db:g} dB between the windows"]
    for name, other, rise in slopes(levels):
        words = ", ".join(f"{key} {value:.3f}" for key, value in rise.items())
        lines.append(f"{name} to {other}, dB per dB: {words}")
    return lines, int(bool(unsettled))


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
        lines, status = (_reduce if options.command == "reduce" else _levels)(options)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"safegain.twotone: {message}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
