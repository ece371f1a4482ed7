import shutil

import numpy as np
import pytest

from safegain import iip3, modeldecks, modelbench, tones, tran
from safegain.noise import BOLTZMANN, ZERO_CELSIUS

F0 = modeldecks.CENTRE


def test_noise_correlation_of_a_nonreciprocal_twoport(tmp_path, cases):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    setting = modeldecks.Setting(tmp_path, header, cases / "noisy_twoport.spice", 1.8, 27.0, "tt")
    cell = modeldecks.Cell("tp", "x1 p1 p2 noisy_twoport", (("p1", 0.0), ("p2", 0.0)))
    deck = modeldecks.port_deck("two-port", setting, cell)
    (tmp_path / ".spiceinit").write_text(modeldecks.SPICEINIT)
    modelbench.run(tmp_path, "tp", deck)
    data = modelbench.read_ports(tmp_path, "tp", 2, with_noise=True)

    # the resistor's noise current at node a reaches the ports through C and through L and g
    def transfer(frequency):
        omega = 2 * np.pi * frequency
        node = 1 / 100 + 1j * omega * 1e-12 + 1 / (1j * omega * 5e-9)
        return node, omega, np.stack([1j * omega * 1e-12 / node, (1 / (1j * omega * 5e-9) - 0.01) / node], axis=1)

    _, _, band = transfer(data.noise_frequency)
    density = 4 * BOLTZMANN * (27 + ZERO_CELSIUS) / 100
    expected = density * band[:, :, None] * band[:, None, :].conj()
    assert np.max(np.abs(data.correlation - expected)) < 1e-5 * np.max(np.abs(expected))
    assert np.max(np.abs(expected[:, 0, 1].imag)) > 0.3 * np.max(np.abs(expected[:, 0, 1]))

    # admittances over the band and the span, the other port shorted
    node, omega, _ = transfer(data.frequency)
    y11 = 1j * omega * 1e-12 * (1 - 1j * omega * 1e-12 / node)
    assert data.admittance[:, 0, 0] == pytest.approx(y11, rel=1e-6)
    assert data.frequency.min() == pytest.approx(modeldecks.SPAN[0])
    assert data.frequency.max() == pytest.approx(modeldecks.SPAN[1])
    assert np.all(np.diff(data.frequency) > 0)


def write_tone(path, level, a1, a3, fifth=0.0, offset_volts=-300e-6, sensitivity=0.0):
    """A settled tone with a decaying gate offset that moves the gain, as wrdata writes it.

    Every saved node carries the same tone, the gate node its offset and
    the bias line none.
    """
    time = np.arange(0, modeldecks.STOP_TIME + 1e-15, 2e-12)
    amplitude = tran.available_voltage(level)
    offset = offset_volts * (amplitude / 0.01) ** 2 * np.exp(-time / 60e-9)
    phasor = (a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * fifth * amplitude**5) * (1 + sensitivity * offset)
    output = (phasor * np.exp(2j * np.pi * F0 * time)).real
    gate = 0.7 + offset
    reference = np.full_like(time, 0.7)
    columns = [time, output, time, gate + output]
    for _ in modeldecks.TONE_NODES[2:-1]:
        columns += [time, output]
    columns += [time, reference]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_tones(folder, a1, a3, **options):
    for level in modeldecks.LEVELS_DBM:
        write_tone(folder / f"{modeldecks.tone_name(level)}.txt", level, a1, a3, **options)


def test_fit_recovers_a1_and_a3_through_the_gate_offset(tmp_path):
    a1, a3 = 0.47 - 0.27j, -5.5 + 11.2j
    write_tones(tmp_path, a1, a3, sensitivity=40.0)

    distortion = tones.reduce_tones(tmp_path)
    # linear interpolation between 2 ps samples reads (w h)^2 / 12 low
    assert distortion.fit.a1 == pytest.approx(a1, rel=2e-4)
    assert distortion.fit.a3 == pytest.approx(a3, rel=1e-3)
    assert distortion.check.passed


def test_unsettled_gate_would_bias_the_fit_without_the_regression(tmp_path):
    a1, a3 = 0.47 - 0.27j, -5.5 + 11.2j
    write_tones(tmp_path, a1, a3, sensitivity=40.0)
    top = modeldecks.LEVELS_DBM[-1]
    path = tmp_path / f"{modeldecks.tone_name(top)}.txt"
    time, data = modelbench.read_columns(path, len(modeldecks.TONE_NODES))
    period = 1 / F0
    last = modeldecks.STOP_TIME - modeldecks.WINDOW_PERIODS * period
    window = tran.fundamental_phasor(time, data[:, 0].real, F0, last, last + modeldecks.WINDOW_PERIODS * period)
    settled = tones.settled_phasors(path)[0][0]
    ideal = a1 * tran.available_voltage(top) + 0.75 * a3 * tran.available_voltage(top) ** 3
    assert abs(settled - ideal) < 0.1 * abs(window - ideal)


def test_quadrature_cubic_term_fails_lg_iip3(tmp_path):
    # a3 at 90 degrees to a1, sized for an intercept of -8 dBm
    a1 = 0.5
    amplitude = tran.available_voltage(-8.0)
    a3 = 1j * 4 / 3 * a1 / amplitude**2
    write_tones(tmp_path, a1, a3)

    intercept, distortion = tones.lg_intercept(tmp_path, a1)
    assert intercept == pytest.approx(-8.0, abs=0.05)
    assert intercept < -6

    # the magnitudes alone hardly bend, and would pass the limit
    levels = np.array(modeldecks.LEVELS_DBM)
    magnitude_fit = iip3.fit_cubic(tran.available_voltage(levels), np.abs(distortion.phasors))
    assert abs(magnitude_fit.a3) < 0.1 * abs(a3)
    assert iip3.iip3_dbm(magnitude_fit) > -6


def test_fifth_order_at_the_top_level_moves_the_cubic_term(tmp_path):
    a1, a3 = 0.5, -20.0
    write_tones(tmp_path, a1, a3, fifth=2e5)

    _, distortion = tones.lg_intercept(tmp_path, a1)
    assert distortion.check.change > 0.10

    write_tones(tmp_path, a1, a3)
    _, distortion = tones.lg_intercept(tmp_path, a1)
    assert distortion.check.change < 0.01


def test_missing_tone_fails(tmp_path):
    write_tones(tmp_path, 0.5, -20.0)
    (tmp_path / f"{modeldecks.tone_name(modeldecks.LEVELS_DBM[1])}.txt").unlink()

    with pytest.raises(modelbench.BenchError, match="no such file"):
        tones.reduce_tones(tmp_path)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)

    assert modelbench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_failed_ngspice_run_is_reported(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text(modelbench.SPICEINIT)
    deck = "broken deck\nr1 a 0 nonsense_model_value\n.control\nop\n.endc\n.end\n"
    with pytest.raises(modelbench.BenchError, match="failed"):
        modelbench.run(tmp_path, "broken", deck)
