import math
import os
import sys
from pathlib import Path

import numpy as np

from safegain import dcsweep, noise, sparams, tran
from safegain.report import Parser, UsageError, figure_lines
from safegain.touchstone import read_touchstone
from safegain.wrdata import parse_number


def reduce_sp(folder, modes=("hg", "lg")):
    networks = {mode: sparams.renormalize(read_touchstone(folder / f"{mode}.s2p")) for mode in modes}

    figures = []
    for name, figure in (("gain_db", sparams.voltage_gain_db), ("s11_db", sparams.s11_db)):
        for mode, network in networks.items():
            least, greatest = sparams.band_extremes(network.f, figure(network))
            figures += [(f"{mode}_{name}", least), (f"{mode}_{name}", greatest)]
    for mode, network in networks.items():
        least, frequency = sparams.least_mu(network)
        figures += [(f"{mode}_mu_min", least), (f"{mode}_mu_min_ghz", frequency * 1e-9)]
    return figures


def reduce_pin(folder):
    gains = []
    for name in ("lg_ref", "lg_pin"):
        network = sparams.renormalize(read_touchstone(folder / f"{name}.s2p"))
        gains.append((network.f, sparams.voltage_gain_db(network)))
    (frequency, reference), (other, shifted) = gains
    if len(frequency) != len(other) or not np.allclose(frequency, other):
        raise ValueError("lg_ref.s2p and lg_pin.s2p have different frequencies")
    shift = sparams.band_extremes(frequency, np.abs(shifted - reference))[1]
    return [("lg_pin_shift_db", shift)]


def reduce_m1(folder, currents):
    gate, current = dcsweep.read_sweep(folder / "m1_dc.txt")
    least = min(dcsweep.gate_intercept(gate, current, bias * 1e-3) for bias in currents)
    return [("m1_vip3_gate_v", least)]


def corner_temperature(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise UsageError("no corner temperature, give --temp or set SIGNOFF_TEMP")
    try:
        return parse_number(text.strip())
    except ValueError:
        raise UsageError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def reduce_noise(folder, temperature):
    frequency, inoise = noise.read_noise(folder / "noise.txt")
    figure = noise.channel_noise_figure_db(frequency, inoise, temperature)
    return [("hg_nf_db", float(figure.min())), ("hg_nf_db", float(figure.max()))]


def reduce_function(folder, options):
    time, voltage = tran.read_waveform(folder / "tran.txt")
    frequency = options.f0
    edge = options.edge_ns * 1e-9

    figures = []
    for mode, window in (("hg", options.hg_window_ns), ("lg", options.lg_window_ns)):
        start = window[0] * 1e-9
        stop = tran.trim_to_periods(start, window[1] * 1e-9, frequency)
        phasor = tran.fundamental_phasor(time, voltage, frequency, start, stop)
        figures.append((f"{mode}_gain_tran_db", tran.gain_db(phasor, options.pin_dbm)))

    # the settling span runs from the edge to the end of the low-gain window
    settle_time = tran.settling(
        time, voltage, frequency, edge, options.lg_window_ns[1] * 1e-9, options.final_periods
    )
    figures.append(("mode_settle_ns", settle_time * 1e9))
    return figures


def _count(text):
    if not text.isascii() or not text.isdigit():
        raise ValueError(f"not a whole number: {text!r}")
    return int(text)


def _parser():
    parser = Parser(prog="python3 -m safegain.post")
    benches = parser.add_subparsers(dest="bench", required=True)

    sp = benches.add_parser("sp", help="hg.s2p and lg.s2p")
    sp.add_argument("--modes", nargs="+", choices=("hg", "lg"), default=["hg", "lg"], help="gain modes to read")
    benches.add_parser("pin", help="lg_ref.s2p and lg_pin.s2p")
    m1 = benches.add_parser("m1", help="m1_dc.txt")
    m1.add_argument("--bias-ma", type=parse_number, nargs="+", required=True, help="bias currents to judge (mA)")

    noise_parser = benches.add_parser("noise", help="noise.txt")
    noise_parser.add_argument("--temp", type=parse_number, help="corner temperature in C (else SIGNOFF_TEMP)")

    function = benches.add_parser("function", help="tran.txt")
    function.add_argument("--edge-ns", type=parse_number, required=True, help="gain mode change (ns)")
    function.add_argument("--hg-window-ns", type=parse_number, nargs=2, required=True, metavar=("START", "STOP"))
    function.add_argument("--lg-window-ns", type=parse_number, nargs=2, required=True, metavar=("START", "STOP"))
    function.add_argument("--f0", type=parse_number, required=True, help="tone frequency (Hz)")
    function.add_argument("--pin-dbm", type=parse_number, required=True, help="available tone power (dBm)")
    function.add_argument(
        "--final-periods", type=_count, required=True, help="periods averaged for the settled amplitude"
    )
    return parser


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        options = _parser().parse_args(argv)

        # non-finite results are caught below, so numpy need not warn about them
        with np.errstate(divide="ignore", invalid="ignore"):
            if options.bench == "sp":
                figures = reduce_sp(folder, dict.fromkeys(options.modes))
            elif options.bench == "pin":
                figures = reduce_pin(folder)
            elif options.bench == "m1":
                figures = reduce_m1(folder, options.bias_ma)
            elif options.bench == "noise":
                figures = reduce_noise(folder, corner_temperature(options.temp))
            else:
                if not (options.f0 > 0 and math.isfinite(options.f0)):
                    raise UsageError(f"--f0 must be a positive frequency, not {options.f0}")
                figures = reduce_function(folder, options)
        lines = figure_lines(figures)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"safegain.post: {message}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
