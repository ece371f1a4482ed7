import os
import sys
from pathlib import Path

import numpy as np

from safegain import dcsweep, noise, sparams, supply, tran
from safegain.report import Parser, UsageError, figure_lines
from safegain.touchstone import read_touchstone
from safegain.wrdata import parse_number, printed_lines, read_printed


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


def read_feeds(path):
    """Supply feeds in henry, in the order of the files lg_0.s2p, lg_1.s2p and on.

    benches/feed.sp prints 'steps = N' and then 'feed = value' once for each of
    its N + 2 runs, so a sweep cut short is refused.
    """
    values = []
    for number, line in printed_lines(path):
        name, equals, text = line.partition("=")
        expected = "feed" if values else "steps"
        if not equals or name.strip() != expected:
            raise ValueError(f"{path}:{number}: '{expected} = value' expected, not {line.strip()!r}")
        try:
            values.append(parse_number(text.strip()))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {text.strip()!r}") from None
    if not values:
        raise ValueError(f"{path}: no data")

    steps, feeds = values[0], values[1:]
    if steps != int(steps) or steps < 1:
        raise ValueError(f"{path}: steps must be a whole number of 1 or more, not {steps:g}")
    if len(feeds) != steps + 2:
        raise ValueError(f"{path}: {len(feeds)} feeds, {int(steps) + 2} expected")
    if feeds[0] != 0 or any(later <= earlier for earlier, later in zip(feeds, feeds[1:])):
        raise ValueError(f"{path}: feeds must start at 0 and increase")
    return feeds


def reduce_feed(folder):
    feeds = read_feeds(folder / "feeds.txt")
    extremes = []
    for index, feed in enumerate(feeds):
        network = sparams.renormalize(read_touchstone(folder / f"lg_{index}.s2p"))
        least, greatest = sparams.band_extremes(network.f, sparams.voltage_gain_db(network))
        extremes.append((least, greatest, feed))

    low = min(extremes, key=lambda item: item[0])
    high = max(extremes, key=lambda item: item[1])
    return [
        ("lg_feed_gain_db", low[0]),
        ("lg_feed_gain_db", high[1]),
        ("lg_feed_least_ph", low[2] * 1e12),
        ("lg_feed_greatest_ph", high[2] * 1e12),
    ]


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


STIMULUS = ("f0", "pin_dbm", "edge_ns", "stop_ns")


def read_stimulus(path):
    """Tone and timing that benches/function.sp printed, as a dict of the STIMULUS names."""
    values = read_printed(path, STIMULUS)
    if not values["f0"] > 0:
        raise ValueError(f"{path}: f0 must be a positive frequency, not {values['f0']}")
    if not 0 < values["edge_ns"] < values["stop_ns"]:
        raise ValueError(f"{path}: edge_ns {values['edge_ns']:g} is not inside the run ({values['stop_ns']:g} ns)")
    return values


def reduce_function(folder, options):
    stimulus = read_stimulus(folder / "stimulus.txt")
    time, voltage = tran.read_waveform(folder / "tran.txt")
    frequency = stimulus["f0"]
    edge = stimulus["edge_ns"] * 1e-9
    stop = stimulus["stop_ns"] * 1e-9

    # the high-gain window ends at the edge, the low-gain window with the run
    hg_start = edge - options.hg_window_ns * 1e-9
    lg_start = stop - options.lg_window_ns * 1e-9
    if not 0 <= hg_start < edge:
        raise ValueError(f"a high-gain window of {options.hg_window_ns:g} ns does not fit before the edge")
    if not edge <= lg_start < stop:
        raise ValueError(f"a low-gain window of {options.lg_window_ns:g} ns does not fit after the edge")

    figures = []
    for mode, start, end in (("hg", hg_start, edge), ("lg", lg_start, stop)):
        end = tran.trim_to_periods(start, end, frequency)
        phasor = tran.fundamental_phasor(time, voltage, frequency, start, end)
        figures.append((f"{mode}_gain_tran_db", tran.gain_db(phasor, stimulus["pin_dbm"])))

    settle_time = tran.settling(time, voltage, frequency, edge, stop, options.final_periods)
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
    benches.add_parser("feed", help="feeds.txt and lg_N.s2p for each feed")
    m1 = benches.add_parser("m1", help="m1_dc.txt")
    m1.add_argument("--bias-ma", type=parse_number, nargs="+", required=True, help="bias currents to judge (mA)")

    noise_parser = benches.add_parser("noise", help="noise.txt")
    noise_parser.add_argument("--temp", type=parse_number, help="corner temperature in C (else SIGNOFF_TEMP)")

    function = benches.add_parser("function", help="stimulus.txt and tran.txt")
    function.add_argument("--hg-window-ns", type=parse_number, required=True, help="high-gain window, ending at the edge")
    function.add_argument("--lg-window-ns", type=parse_number, required=True, help="low-gain window, ending with the run")
    function.add_argument(
        "--final-periods", type=_count, required=True, help="periods averaged for the settled amplitude"
    )

    vdd_core = benches.add_parser("vdd_core", help="z_hg.txt, z_lg.txt, stimulus.txt and step_hg.txt")
    vdd_core.add_argument("--from-ghz", type=parse_number, required=True, help="lowest frequency of a judged peak")
    vdd_core.add_argument(
        "--ring-delay-ns", type=parse_number, required=True, help="time from the first peak to the ring's window"
    )
    vdd_core.add_argument("--ring-window-ns", type=parse_number, required=True, help="length of the ring's window")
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
            elif options.bench == "feed":
                figures = reduce_feed(folder)
            elif options.bench == "m1":
                figures = reduce_m1(folder, options.bias_ma)
            elif options.bench == "noise":
                figures = reduce_noise(folder, corner_temperature(options.temp))
            elif options.bench == "vdd_core":
                figures = supply.reduce_vdd_core(
                    folder, options.from_ghz * 1e9, options.ring_delay_ns * 1e-9, options.ring_window_ns * 1e-9
                )
            else:
                figures = reduce_function(folder, options)
        # a damped node rings below 1e-4 of its first peak, which .4f would print as zero
        lines = figure_lines(figures, ".5g" if options.bench == "vdd_core" else ".4f")
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"safegain.post: {message}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
