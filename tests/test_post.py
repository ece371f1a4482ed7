import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from safegain import post

ROOT = Path(__file__).resolve().parents[1]

K = 1.380649e-23
F0 = 2.44e9
PERIOD = 1 / F0


def run(argv, folder, monkeypatch, capsys, temperature=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    code = post.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(text):
    pairs = []
    for line in text.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def assert_failed(code, out, err):
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert err.startswith("safegain.post: ")


# sp

def matched_unilateral(gain_db, s11_db, mu):
    # at (50, 500) with S12 = 0: gain = 20 log|S21| + 10, mu = 1 / |S22|
    s21 = 10 ** ((gain_db - 10) / 20)
    return [[10 ** (s11_db / 20), 0], [s21, 1 / mu]]


HG = {
    1e8: (3.0, -3.0, 1.6),
    2.405e9: (14.0, -12.0, 3.0),
    2.44e9: (16.0, -9.0, 4.0),
    2.48e9: (15.0, -15.0, 5.0),
    6e9: (2.0, -1.0, 1.25),
    1e10: (-3.0, -1.0, 2.0),
}
LG = {
    1e8: (-1.0, -2.0, 1.1),
    2.405e9: (-4.0, -10.0, 2.0),
    2.44e9: (-6.0, -20.0, 1.5),
    2.48e9: (-5.0, -14.0, 3.0),
    6e9: (-20.0, -30.0, 2.5),
    1.2e10: (-30.0, -1.0, 0.5),
}


def write_mode(write_s2p, path, table):
    frequency = sorted(table)
    s = [matched_unilateral(*table[f]) for f in frequency]
    write_s2p(path, frequency, s, references=(50.0, 500.0))


def test_sp_figures(tmp_path, write_s2p, monkeypatch, capsys):
    write_mode(write_s2p, tmp_path / "hg.s2p", HG)
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    code, out, err = run(["sp"], tmp_path, monkeypatch, capsys)

    # mu is judged at every point of the sweep, 12 GHz in low gain included
    assert code == 0, err
    expected = [
        ("hg_gain_db", 14.0),
        ("hg_gain_db", 16.0),
        ("lg_gain_db", -6.0),
        ("lg_gain_db", -4.0),
        ("hg_s11_db", -15.0),
        ("hg_s11_db", -9.0),
        ("lg_s11_db", -20.0),
        ("lg_s11_db", -10.0),
        ("hg_mu_min", 1.25),
        ("hg_mu_min_ghz", 6.0),
        ("lg_mu_min", 0.5),
        ("lg_mu_min_ghz", 12.0),
    ]
    result = figures(out)
    assert [name for name, _ in result] == [name for name, _ in expected]
    np.testing.assert_allclose([value for _, value in result], [value for _, value in expected], atol=1e-4)


def test_sp_low_gain_alone(tmp_path, write_s2p, monkeypatch, capsys):
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    code, out, err = run(["sp", "--modes", "lg"], tmp_path, monkeypatch, capsys)

    assert code == 0, err
    expected = [
        ("lg_gain_db", -6.0), ("lg_gain_db", -4.0), ("lg_s11_db", -20.0), ("lg_s11_db", -10.0),
        ("lg_mu_min", 0.5), ("lg_mu_min_ghz", 12.0),
    ]
    result = figures(out)
    assert [name for name, _ in result] == [name for name, _ in expected]
    np.testing.assert_allclose([value for _, value in result], [value for _, value in expected], atol=1e-4)


def test_sp_command_line(tmp_path, write_s2p):
    write_mode(write_s2p, tmp_path / "hg.s2p", HG)
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)

    # without SIGNOFF_DIR the current folder is used
    result = subprocess.run(
        [sys.executable, "-m", "safegain.post", "sp"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "hg_gain_db = 14.0000"


@pytest.mark.parametrize("case", ["truncated.s2p", "garbled.s2p", None])
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_sp_fails_on_bad_file(tmp_path, write_s2p, cases, monkeypatch, capsys, case, mode):
    write_mode(write_s2p, tmp_path / "hg.s2p", HG)
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    (tmp_path / f"{mode}.s2p").unlink()
    if case is not None:
        shutil.copy(cases / case, tmp_path / f"{mode}.s2p")
    assert_failed(*run(["sp"], tmp_path, monkeypatch, capsys))


def test_sp_command_line_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "safegain.post", "sp"],
        env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_sp_fails_on_empty_band(tmp_path, write_s2p, monkeypatch, capsys):
    table = {f: HG[f] for f in (1e8, 6e9)}
    write_mode(write_s2p, tmp_path / "hg.s2p", table)
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    assert_failed(*run(["sp"], tmp_path, monkeypatch, capsys))


def test_sp_fails_on_sweep_short_of_the_stability_span(tmp_path, write_s2p, monkeypatch, capsys):
    table = {f: HG[f] for f in HG if f <= 6e9}
    write_mode(write_s2p, tmp_path / "hg.s2p", table)
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    assert_failed(*run(["sp"], tmp_path, monkeypatch, capsys))


def test_sp_fails_on_non_finite_figure(tmp_path, write_s2p, monkeypatch, capsys):
    # an isolating two-port has S21 = 0, so its gain is -inf dB
    rows = [f" {f:.6e}  0.3 0  0 0  0 0  0.5 0" for f in (1e8, 2.405e9, 2.44e9, 2.48e9, 1e10)]
    (tmp_path / "hg.s2p").write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")
    write_mode(write_s2p, tmp_path / "lg.s2p", LG)
    assert_failed(*run(["sp"], tmp_path, monkeypatch, capsys))


# pin level

PIN_REFERENCE = {1e8: (-1.0, -2.0, 1.1), 2.405e9: (-5.0, -12.0, 2.0), 2.44e9: (-5.0, -12.0, 2.0),
                 2.48e9: (-5.0, -12.0, 2.0), 6e9: (-20.0, -30.0, 2.5)}


@pytest.mark.parametrize("shifts", [(0.05, -0.3, 0.1), (0.1, 0.3, -0.05)])
def test_pin_shift_is_the_greatest_in_band(tmp_path, write_s2p, monkeypatch, capsys, shifts):
    shifted = dict(PIN_REFERENCE)
    for frequency, shift in zip((2.405e9, 2.44e9, 2.48e9), shifts):
        gain, match, stability = PIN_REFERENCE[frequency]
        shifted[frequency] = (gain + shift, match, stability)

    # out of band shifts are not judged
    shifted[6e9] = (-15.0, -30.0, 2.5)
    write_mode(write_s2p, tmp_path / "lg_ref.s2p", PIN_REFERENCE)
    write_mode(write_s2p, tmp_path / "lg_pin.s2p", shifted)
    code, out, err = run(["pin"], tmp_path, monkeypatch, capsys)

    assert code == 0, err
    [(name, value)] = figures(out)
    assert name == "lg_pin_shift_db"
    assert value == pytest.approx(0.3, abs=1e-4)


def test_pin_fails_on_unequal_sweeps(tmp_path, write_s2p, monkeypatch, capsys):
    write_mode(write_s2p, tmp_path / "lg_ref.s2p", PIN_REFERENCE)
    write_mode(write_s2p, tmp_path / "lg_pin.s2p", {f: v for f, v in PIN_REFERENCE.items() if f != 6e9})
    assert_failed(*run(["pin"], tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("missing", ["lg_ref.s2p", "lg_pin.s2p"])
def test_pin_fails_on_missing_file(tmp_path, write_s2p, monkeypatch, capsys, missing):
    write_mode(write_s2p, tmp_path / "lg_ref.s2p", PIN_REFERENCE)
    write_mode(write_s2p, tmp_path / "lg_pin.s2p", PIN_REFERENCE)
    (tmp_path / missing).unlink()
    assert_failed(*run(["pin"], tmp_path, monkeypatch, capsys))


# supply feed

FEED_GAINS = {1e8: (-1.0, -2.0, 1.1), 2.405e9: (-5.0, -12.0, 2.0), 2.44e9: (-5.0, -12.0, 2.0),
              2.48e9: (-5.0, -12.0, 2.0), 6e9: (-20.0, -30.0, 2.5)}


def write_feeds(write_s2p, folder, feeds, peaks, steps=None):
    """feeds.txt as benches/feed.sp prints it, and one lg_N.s2p a feed with its in-band gain at 2.44 GHz from peaks."""
    lines = [f"steps = {len(feeds) - 2 if steps is None else steps}"] + [f"feed = {feed:.10e}" for feed in feeds]
    (folder / "feeds.txt").write_text("\n".join(lines) + "\n")
    for index, peak in enumerate(peaks):
        table = dict(FEED_GAINS)
        table[2.44e9] = (peak, -12.0, 2.0)
        # out of band gains are not judged
        table[6e9] = (peak + 10.0, -30.0, 2.5)
        write_mode(write_s2p, folder / f"lg_{index}.s2p", table)


@pytest.mark.parametrize("peaks", [(-4.0, -1.0, -7.0, -5.0), (-5.0, -7.0, -1.0, -4.0)])
def test_feed_extremes_and_their_feeds(tmp_path, write_s2p, monkeypatch, capsys, peaks):
    feeds = (0.0, 1e-11, 1e-10, 1e-9)
    write_feeds(write_s2p, tmp_path, feeds, peaks)
    code, out, err = run(["feed"], tmp_path, monkeypatch, capsys)

    assert code == 0, err
    high = feeds[peaks.index(-1.0)]
    low = feeds[peaks.index(-7.0)]
    expected = [("lg_feed_gain_db", -7.0), ("lg_feed_gain_db", -1.0),
                ("lg_feed_least_ph", low * 1e12), ("lg_feed_greatest_ph", high * 1e12)]
    result = figures(out)
    assert [name for name, _ in result] == [name for name, _ in expected]
    np.testing.assert_allclose([value for _, value in result], [value for _, value in expected], atol=1e-4)


def test_feed_band_edges_count(tmp_path, write_s2p, monkeypatch, capsys):
    # every feed at -6 dB mid-band, one at -3 dB at the band's lower edge
    feeds = (0.0, 1e-11, 1e-10)
    write_feeds(write_s2p, tmp_path, feeds, (-6.0, -6.0, -6.0))
    table = dict(FEED_GAINS)
    table[2.405e9] = (-3.0, -12.0, 2.0)
    write_mode(write_s2p, tmp_path / "lg_1.s2p", table)
    code, out, err = run(["feed"], tmp_path, monkeypatch, capsys)

    assert code == 0, err
    assert figures(out)[1] == ("lg_feed_gain_db", pytest.approx(-3.0, abs=1e-4))
    assert figures(out)[3] == ("lg_feed_greatest_ph", pytest.approx(10.0, abs=1e-6))


def test_feed_fails_on_a_missing_run(tmp_path, write_s2p, monkeypatch, capsys):
    write_feeds(write_s2p, tmp_path, (0.0, 1e-11, 1e-10), (-5.0, -5.0, -5.0))
    (tmp_path / "lg_2.s2p").unlink()
    assert_failed(*run(["feed"], tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("steps", [2, 0, 1.5])
def test_feed_fails_on_a_sweep_cut_short(tmp_path, write_s2p, monkeypatch, capsys, steps):
    # feeds.txt names three runs, so any other count of steps is a sweep that did not finish
    write_feeds(write_s2p, tmp_path, (0.0, 1e-11, 1e-10), (-5.0, -5.0, -5.0), steps=steps)
    assert_failed(*run(["feed"], tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("text", [
    "steps = 1\nfeed = 1e-11\nfeed = 2e-11\nfeed = 3e-11\n",
    "steps = 1\nfeed = 0\nfeed = 2e-11\nfeed = 1e-11\n",
    "steps = 1\nfeed = 0\nfeed = 1_0e-12\nfeed = 3e-11\n",
    "steps = 1\nfeed = 0\nfeeds = 1e-11\nfeed = 3e-11\n",
    "",
])
def test_feed_fails_on_garbled_feeds(tmp_path, write_s2p, monkeypatch, capsys, text):
    write_feeds(write_s2p, tmp_path, (0.0, 1e-11, 3e-11), (-5.0, -5.0, -5.0))
    (tmp_path / "feeds.txt").write_text(text)
    assert_failed(*run(["feed"], tmp_path, monkeypatch, capsys))


# m1 intercept

@pytest.mark.parametrize("order", [(2.2, 2.9), (2.9, 2.2)])
def test_m1_prints_the_least_intercept(tmp_path, monkeypatch, capsys, order):
    # the cubic term grows with the current, so the greatest bias gives the least intercept
    gate = np.arange(0.6, 1.0, 0.001)
    current = 1e-3 * np.exp((gate - 0.75) / 0.08)
    lines = "".join(f" {v:.9e}\t{-i:.9e}\n" for v, i in zip(gate, current))
    (tmp_path / "m1_dc.txt").write_text(lines)
    code, out, err = run(["m1", "--bias-ma", *map(str, order)], tmp_path, monkeypatch, capsys)

    assert code == 0, err
    [(name, value)] = figures(out)
    assert name == "m1_vip3_gate_v"

    # an exponential law gives g1/g3 = 6 n^2 whatever the bias
    assert value == pytest.approx(np.sqrt(4 / 3 * 6 * 0.08**2), rel=1e-3)


def test_m1_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    assert_failed(*run(["m1", "--bias-ma", "2.5"], tmp_path, monkeypatch, capsys))


# noise

def write_noise(folder, factors, celsius):
    # inoise from the noise factor for a 290 K source with the resistor at the corner
    factors = np.asarray(factors)
    density = 4 * K * 50 * ((celsius + 273.15) + 290 * (factors - 1))
    frequency = (2405.0 + 5.0 * np.arange(16)) * 1e6
    rows = [f" {f:.8e}  {v:.8e} " for f, v in zip(frequency, np.sqrt(density))]
    (folder / "noise.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figures(tmp_path, monkeypatch, capsys, order):
    factors = np.linspace(1.6, 2.2, 16)[::order]
    write_noise(tmp_path, factors, 85.0)

    code, out, err = run(["noise"], tmp_path, monkeypatch, capsys, temperature="85")
    assert code == 0, err
    result = figures(out)
    assert [name for name, _ in result] == ["hg_nf_db", "hg_nf_db"]
    assert result[0][1] == pytest.approx(10 * np.log10(1.6), abs=1e-4)
    assert result[1][1] == pytest.approx(10 * np.log10(2.2), abs=1e-4)


def test_noise_temperature_option_wins(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, np.full(16, 2.0), -40.0)
    code, out, err = run(["noise", "--temp", "-40"], tmp_path, monkeypatch, capsys, temperature="85")
    assert code == 0, err
    assert figures(out)[1][1] == pytest.approx(10 * np.log10(2.0), abs=1e-4)


@pytest.mark.parametrize("temperature", [None, "", "hot", "2_7"])
def test_noise_fails_without_temperature(tmp_path, monkeypatch, capsys, temperature):
    write_noise(tmp_path, np.full(16, 2.0), 27.0)
    assert_failed(*run(["noise"], tmp_path, monkeypatch, capsys, temperature=temperature))


def test_noise_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    assert_failed(*run(["noise"], tmp_path, monkeypatch, capsys, temperature="27"))


# function

FUNCTION_OPTIONS = ["function", "--hg-window-ns", "12", "--lg-window-ns", "20", "--final-periods", "20"]
STIMULUS = {"f0": "2.44e9", "pin_dbm": "-40", "edge_ns": "20", "stop_ns": "60"}


def write_stimulus(folder, **changes):
    # as ngspice's print writes it, one "name = value" line each
    values = dict(STIMULUS, **changes)
    lines = [f"{name} = {value}" for name, value in values.items() if value is not None]
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")


def write_transient(folder, hg_gain, lg_gain, edge, tau, stop, seed=21):
    # a -40 dBm tone through a gain that drops at the edge and settles with time constant tau
    generator = np.random.default_rng(seed)
    steps = PERIOD / 100 * generator.uniform(0.3, 1.7, int(1.2 * stop / PERIOD * 100))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    available = np.sqrt(2 * 50 * 1e-7)
    gain = np.where(time < edge, hg_gain, lg_gain * (1 + np.exp(-(time - edge) / tau)))
    voltage = gain * available * np.sin(2 * np.pi * F0 * time)
    rows = [f" {t:.8e}  {v:.8e} " for t, v in zip(time, voltage)]
    (folder / "tran.txt").write_text("\n".join(rows) + "\n")


def test_function_figures(tmp_path, monkeypatch, capsys):
    tau = 1.5e-9
    write_stimulus(tmp_path)
    write_transient(tmp_path, 5.0, 0.5, 20e-9, tau, 60e-9)
    code, out, err = run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys)

    assert code == 0, err
    result = dict(figures(out))
    assert list(result) == ["hg_gain_tran_db", "lg_gain_tran_db", "mode_settle_ns"]
    assert result["hg_gain_tran_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert result["lg_gain_tran_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    expected = tau * np.log(1 / (10 ** (0.1 / 20) - 1)) * 1e9
    assert abs(result["mode_settle_ns"] - expected) < PERIOD * 1e9


def test_function_on_ngspice_transient(ngspice, monkeypatch, capsys):
    # gain 5 stepping to 0.5 at 20 ns through a 1.5 ns RC, so the error 9 exp(-t / tau)
    # falls inside 0.1 dB at tau ln(9 / (10**(0.1 / 20) - 1))
    folder = ngspice("gain_step_tran.sp")
    code, out, err = run(FUNCTION_OPTIONS, folder, monkeypatch, capsys)

    assert code == 0, err
    result = dict(figures(out))
    assert result["hg_gain_tran_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert result["lg_gain_tran_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    expected = 1.5 * np.log(9 / (10 ** (0.1 / 20) - 1))
    assert abs(result["mode_settle_ns"] - expected) < PERIOD * 1e9


def test_function_reads_the_timing_of_the_run(tmp_path, monkeypatch, capsys):
    # the same waveform judged with its edge moved from 20 to 30 ns
    write_stimulus(tmp_path, edge_ns="30")
    write_transient(tmp_path, 5.0, 0.5, 30e-9, 1.5e-9, 60e-9)
    code, out, err = run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys)

    assert code == 0, err
    result = dict(figures(out))
    assert result["hg_gain_tran_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    expected = 1.5 * np.log(1 / (10 ** (0.1 / 20) - 1))
    assert abs(result["mode_settle_ns"] - expected) < PERIOD * 1e9


def test_function_fails_when_window_is_outside(tmp_path, monkeypatch, capsys):
    write_stimulus(tmp_path)
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 50e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


def assert_option_fails(tmp_path, monkeypatch, capsys, option, value):
    write_stimulus(tmp_path)
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    argv = list(FUNCTION_OPTIONS)
    argv[argv.index(option) + 1] = value
    assert_failed(*run(argv, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("option, value", [("--hg-window-ns", "25"), ("--lg-window-ns", "45"), ("--hg-window-ns", "0")])
def test_function_fails_when_window_crosses_the_edge(tmp_path, monkeypatch, capsys, option, value):
    assert_option_fails(tmp_path, monkeypatch, capsys, option, value)


def test_function_fails_on_silent_window(tmp_path, monkeypatch, capsys):
    # no tone before the edge gives -inf dB
    write_stimulus(tmp_path)
    write_transient(tmp_path, 0.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


def test_function_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    write_stimulus(tmp_path)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


def test_function_fails_without_stimulus_file(tmp_path, monkeypatch, capsys):
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("missing", list(STIMULUS))
def test_function_fails_on_missing_timing(tmp_path, monkeypatch, capsys, missing):
    write_stimulus(tmp_path, **{missing: None})
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize(
    "name, value",
    [("f0", "2_44e9"), ("f0", "0"), ("pin_dbm", "nan"), ("edge_ns", "60"), ("edge_ns", "-5"), ("stop_ns", "")],
)
def test_function_fails_on_bad_timing(tmp_path, monkeypatch, capsys, name, value):
    write_stimulus(tmp_path, **{name: value})
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("extra", ["edge_ns = 20", "period_ns = 0.41", "edge_ns 20"])
def test_function_fails_on_unknown_or_repeated_line(tmp_path, monkeypatch, capsys, extra):
    write_stimulus(tmp_path)
    with (tmp_path / "stimulus.txt").open("a") as handle:
        handle.write(extra + "\n")
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    assert_failed(*run(FUNCTION_OPTIONS, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("dropped", ["--hg-window-ns", "--lg-window-ns", "--final-periods"])
def test_function_needs_every_option(tmp_path, monkeypatch, capsys, dropped):
    write_stimulus(tmp_path)
    write_transient(tmp_path, 5.0, 0.5, 20e-9, 1.5e-9, 60e-9)
    index = FUNCTION_OPTIONS.index(dropped)
    argv = FUNCTION_OPTIONS[:index] + FUNCTION_OPTIONS[index + 2:]
    assert_failed(*run(argv, tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("option, value", [("--hg-window-ns", "1_2"), ("--lg-window-ns", "2_0"), ("--final-periods", "2_0")])
def test_function_options_are_plain_numbers(tmp_path, monkeypatch, capsys, option, value):
    assert_option_fails(tmp_path, monkeypatch, capsys, option, value)


def test_unknown_bench(tmp_path, monkeypatch, capsys):
    assert_failed(*run(["power"], tmp_path, monkeypatch, capsys))
