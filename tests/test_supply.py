import shutil

import numpy as np
import pytest

from safegain import post, supply
from safegain.strap import StrapError, add_strap

FREQUENCY = 10 ** np.arange(8, np.log10(30e9), 1 / 6000)
LOWEST = 2e9
OPTIONS = ["vdd_core", "--from-ghz", "2", "--ring-delay-ns", "10", "--ring-window-ns", "2"]


def parallel_rlc(frequency, centre, q, resistance):
    return resistance / (1 + 1j * q * (frequency / centre - centre / frequency))


# peaks of the impedance

@pytest.mark.parametrize("q", [0.7, 2, 4, 10, 60, 190, 300])
def test_q_of_a_parallel_rlc(q):
    peak = supply.worst_peak(FREQUENCY, parallel_rlc(FREQUENCY, 6e9, q, 50), LOWEST)
    assert peak.q == pytest.approx(q, rel=1e-3)
    assert peak.frequency == pytest.approx(6e9, rel=1e-4)
    assert peak.magnitude == pytest.approx(50, rel=1e-4)


def test_peak_close_to_the_lowest_frequency():
    # the lower -3 dB point lies at 1.94 GHz, below the lowest judged peak
    peak = supply.worst_peak(FREQUENCY, parallel_rlc(FREQUENCY, 2.2e9, 4, 20), LOWEST)
    assert peak.lower < LOWEST
    assert peak.q == pytest.approx(4, rel=1e-3)


def test_peak_below_the_lowest_frequency_is_not_judged():
    # a feed resonance at 0.65 GHz in series with a damped one at 6 GHz
    impedance = parallel_rlc(FREQUENCY, 0.65e9, 20, 10) + parallel_rlc(FREQUENCY, 6e9, 3, 50)
    peaks = supply.impedance_peaks(FREQUENCY, impedance, LOWEST)
    assert len(peaks) == 1
    assert peaks[0].frequency == pytest.approx(6e9, rel=1e-2)
    assert peaks[0].q == pytest.approx(3, rel=1e-2)


def test_worst_of_two_peaks():
    impedance = parallel_rlc(FREQUENCY, 6e9, 60, 400) + parallel_rlc(FREQUENCY, 18e9, 8, 20)
    peaks = supply.impedance_peaks(FREQUENCY, impedance, LOWEST)
    assert [peak.q for peak in peaks] == pytest.approx([60, 8], rel=2e-2)
    worst = supply.worst_peak(FREQUENCY, impedance, LOWEST)
    assert worst.frequency == pytest.approx(6e9, rel=1e-3)


def test_side_cut_by_the_end_of_the_sweep_adds_no_width():
    # Q 10 at 29 GHz has its upper -3 dB point at 30.5 GHz, so only f0 - f_lower is left
    peak = supply.worst_peak(FREQUENCY, parallel_rlc(FREQUENCY, 29e9, 10, 50), LOWEST)
    ratio = 1 / 20 + np.sqrt(1 + 1 / 400)
    assert peak.upper is None
    assert peak.q == pytest.approx(1 / (1 - 1 / ratio), rel=1e-3)
    assert peak.q > 10


def test_side_cut_by_a_valley_adds_no_width():
    # a neighbour at 7 GHz holds the upper side of the 6 GHz peak up, and its tail widens the
    # lower side too, yet neither peak is reported below its own Q
    impedance = np.abs(parallel_rlc(FREQUENCY, 6e9, 10, 100)) + np.abs(parallel_rlc(FREQUENCY, 7e9, 10, 60))
    first, second = supply.impedance_peaks(FREQUENCY, impedance, LOWEST)
    assert first.upper is None and second.lower is None
    assert first.q > 10 and second.q > 10


def test_ripple_makes_no_peak():
    # 0.002 dB of alternating ripple on a rising inductive flank
    ripple = 1 + 1e-4 * (-1) ** np.arange(len(FREQUENCY))
    flank = 1 + 2j * np.pi * FREQUENCY * 50e-12
    peaks = supply.impedance_peaks(FREQUENCY, (flank + parallel_rlc(FREQUENCY, 6e9, 4, 20)) * ripple, LOWEST)
    assert len(peaks) == 1
    assert peaks[0].q == pytest.approx(4, rel=5e-2)
    with pytest.raises(supply.SupplyError, match="no peak"):
        supply.worst_peak(FREQUENCY, flank * ripple, LOWEST)


def test_unresolved_peak_is_refused():
    with pytest.raises(supply.SupplyError, match="more points"):
        supply.worst_peak(FREQUENCY, parallel_rlc(FREQUENCY, 6e9, 2000, 50), LOWEST)


def test_low_bump_is_refused():
    # a bump of 1 dB on a flat 10 ohm has no -3 dB width
    impedance = 10 + 1.2 * np.abs(parallel_rlc(FREQUENCY, 6e9, 5, 1))
    with pytest.raises(supply.SupplyError, match="less than 3 dB"):
        supply.worst_peak(FREQUENCY, impedance, LOWEST)


def test_sweep_must_span_the_lowest_frequency():
    frequency = FREQUENCY[FREQUENCY > 3e9]
    with pytest.raises(supply.SupplyError, match="does not reach"):
        supply.worst_peak(frequency, parallel_rlc(frequency, 6e9, 4, 50), LOWEST)


# ring after the current step

def step_response(tau, start=1e-9, stop=14e-9, frequency=6e9, base=1.8, shift=0.0, ripple=0.0, seed=1):
    # steps of 0.4 to 3.6 ps around the solver's 2 ps
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(2e-12 * generator.uniform(0.2, 1.8, int(stop / 1e-12)))])
    time = np.append(time[time < stop], stop)
    elapsed = np.clip(time - start, 0, None)
    deviation = 5e-3 * np.exp(-elapsed / tau) * np.sin(2 * np.pi * frequency * elapsed)
    deviation += shift * (1 - np.exp(-elapsed / 0.3e-9))
    deviation += ripple * (-1) ** np.arange(len(time))
    return time, base + deviation


@pytest.mark.parametrize("tau", [3.5e-9, 4.34e-9, 8e-9])
def test_ring_of_a_damped_sine(tau):
    # the extremes of |sin| repeat every 83.3 ps at 6 GHz, and 10 ns holds 120 of them
    time, voltage = step_response(tau)
    result = supply.ring(time, voltage, 1e-9, 10e-9, 2e-9)
    assert result.ratio == pytest.approx(np.exp(-10e-9 / tau), rel=2e-3)
    first = np.arctan(2 * np.pi * 6e9 * tau) / (2 * np.pi * 6e9)
    assert result.peak_time == pytest.approx(first, abs=3e-12)


def test_noise_does_not_end_the_first_rise():
    # 20 uV of alternating noise, before the step too, against a first peak of 4.94 mV
    time, voltage = step_response(4e-9, ripple=20e-6)
    result = supply.ring(time, voltage, 1e-9, 10e-9, 2e-9)
    first = np.arctan(2 * np.pi * 6e9 * 4e-9) / (2 * np.pi * 6e9)
    assert result.peak_time == pytest.approx(first, abs=3e-12)
    assert result.peak == pytest.approx(5e-3 * np.exp(-first / 4e-9), abs=45e-6)


def test_settled_shift_counts_as_ring():
    time, voltage = step_response(1e-9, shift=1e-3)
    result = supply.ring(time, voltage, 1e-9, 10e-9, 2e-9)
    assert result.ring == pytest.approx(1e-3, rel=1e-3)


def test_ring_needs_the_whole_window():
    time, voltage = step_response(4e-9, stop=12e-9)
    with pytest.raises(supply.SupplyError, match="before the ring's window ends"):
        supply.ring(time, voltage, 1e-9, 10e-9, 2e-9)


def test_ring_needs_the_node_before_the_step():
    time, voltage = step_response(4e-9)
    with pytest.raises(supply.SupplyError, match="not before the step"):
        supply.ring(time[time >= 1e-9], voltage[time >= 1e-9], 1e-9, 10e-9, 2e-9)


def test_deviation_that_never_turns_back_is_refused():
    time = np.linspace(0, 14e-9, 7001)
    voltage = 1.8 + np.clip(time - 1e-9, 0, None) * 1e6
    with pytest.raises(supply.SupplyError, match="never turns back"):
        supply.ring(time, voltage, 1e-9, 10e-9, 2e-9)


# the bench's files through safegain.post

def write_impedance(path, frequency, impedance):
    rows = [f" {f:.15e}  {z.real:.15e}  {z.imag:.15e} " for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(rows) + "\n")


def write_bench(folder, hg_q=60, lg_q=4, tau=4e-9):
    write_impedance(folder / "z_hg.txt", FREQUENCY, parallel_rlc(FREQUENCY, 5.8e9, hg_q, 400))
    write_impedance(folder / "z_lg.txt", FREQUENCY, parallel_rlc(FREQUENCY, 5.8e9, lg_q, 30))
    time, voltage = step_response(tau)
    (folder / "step_hg.txt").write_text("".join(f" {t:.15e}  {v:.15e} \n" for t, v in zip(time, voltage)))
    (folder / "stimulus.txt").write_text("step_ns = 1\nstep_ma = 1\nedge_ps = 20\nstop_ns = 14\n")


def run(folder, monkeypatch, capsys, argv=OPTIONS):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def assert_failed(code, out, err):
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert err.startswith("safegain.post: ")


def test_bench_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)

    assert code == 0, err
    result = figures(out)
    assert list(result) == [
        "hg_vdd_q", "hg_vdd_q_ghz", "lg_vdd_q", "lg_vdd_q_ghz", "hg_vdd_ring", "hg_vdd_step_peak_mv", "hg_vdd_ring_mv"
    ]
    assert result["hg_vdd_q"] == pytest.approx(60, rel=1e-3)
    assert result["lg_vdd_q"] == pytest.approx(4, rel=1e-3)
    assert result["hg_vdd_q_ghz"] == pytest.approx(5.8, rel=1e-3)
    assert result["hg_vdd_ring"] == pytest.approx(np.exp(-2.5), rel=2e-3)


def test_bench_on_ngspice_rlc(ngspice, monkeypatch, capsys):
    # Q 60 and Q 4 at 5.931 GHz, and a ring that decays at f0 / (2 Q)
    folder = ngspice("supply_rlc.sp")
    code, out, err = run(folder, monkeypatch, capsys)

    assert code == 0, err
    result = figures(out)
    assert result["hg_vdd_q"] == pytest.approx(60, rel=1e-3)
    assert result["lg_vdd_q"] == pytest.approx(4, rel=1e-3)
    assert result["hg_vdd_q_ghz"] == pytest.approx(5.9314, rel=1e-4)
    assert result["hg_vdd_ring"] == pytest.approx(np.exp(-np.pi * 5.9314e9 / 60 * 10e-9), rel=2e-2)


@pytest.mark.parametrize("missing", ["z_hg.txt", "z_lg.txt", "step_hg.txt", "stimulus.txt"])
def test_bench_fails_on_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_bench(tmp_path)
    (tmp_path / missing).unlink()
    assert_failed(*run(tmp_path, monkeypatch, capsys))


def test_bench_fails_on_garbled_impedance(tmp_path, monkeypatch, capsys, cases):
    write_bench(tmp_path)
    shutil.copy(cases / "z_garbled.txt", tmp_path / "z_lg.txt")
    assert_failed(*run(tmp_path, monkeypatch, capsys))


@pytest.mark.parametrize("line", ["step_ns = 1\nstep_ma = 1\nedge_ps = 20\n", "step_ns = 20\nstep_ma = 1\nedge_ps = 20\nstop_ns = 14\n"])
def test_bench_fails_on_bad_stimulus(tmp_path, monkeypatch, capsys, line):
    write_bench(tmp_path)
    (tmp_path / "stimulus.txt").write_text(line)
    assert_failed(*run(tmp_path, monkeypatch, capsys))


def test_bench_fails_on_real_impedance_file(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    (tmp_path / "z_hg.txt").write_text("".join(f" {f:.6e}  1.0 \n" for f in FREQUENCY))
    assert_failed(*run(tmp_path, monkeypatch, capsys))


def test_bench_needs_every_option(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    assert_failed(*run(tmp_path, monkeypatch, capsys, argv=OPTIONS[:-2]))


# strap of Cv for the record

def test_strap_moves_only_the_direct_units(cases):
    text, units = add_strap((cases / "strap_core.spice").read_text(), 30e-12)
    lines = text.splitlines()
    assert units == 2
    assert "X41 cv_strap vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert "X158 cv_strap vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert "X70 vdd arm sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in lines
    assert "Cw56 vdd vss 2.1692e-13" in lines
    assert lines[-2:] == ["Lcv_strap vdd cv_strap 3e-11", ".ends lna_core"]


def test_strap_needs_a_direct_unit():
    text = ".subckt lna_core vdd vss\nX1 vdd arm sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n.ends lna_core\n"
    with pytest.raises(StrapError, match="no sky130_fd_pr__cap_mim_m3_1"):
        add_strap(text, 30e-12)
