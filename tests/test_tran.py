import numpy as np
import pytest

from safegain import tran

F0 = 2.44e9
PERIOD = 1 / F0


def uneven_time(stop, seed, mean_step=PERIOD / 400):
    # steps from 0.2 to 1.8 times the mean, like a solver's
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, int(1.5 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, amplitude, phase):
    return amplitude * np.cos(2 * np.pi * F0 * time + phase)


def test_phasor_of_uneven_sine():
    time = uneven_time(30 * PERIOD, seed=1)
    voltage = 0.02 + tone(time, 0.3, np.deg2rad(40))
    voltage += 0.05 * np.cos(2 * 2 * np.pi * F0 * time) + 0.03 * np.sin(3 * 2 * np.pi * F0 * time)

    phasor = tran.fundamental_phasor(time, voltage, F0, 7.3 * PERIOD, 27.3 * PERIOD)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(np.deg2rad(40), abs=2e-4)


@pytest.mark.parametrize("start", [0.0, 3.17, 11.5])
def test_phase_is_referred_to_time_zero(start):
    time = uneven_time(25 * PERIOD, seed=2)
    voltage = tone(time, 1.0, -2.0)
    phasor = tran.fundamental_phasor(time, voltage, F0, start * PERIOD, (start + 10) * PERIOD)
    assert np.angle(phasor) == pytest.approx(-2.0, abs=2e-4)


def test_window_must_be_inside_the_data():
    time = uneven_time(10 * PERIOD, seed=3)
    voltage = tone(time, 1.0, 0.0)
    with pytest.raises(tran.WindowError, match="not inside"):
        tran.fundamental_phasor(time, voltage, F0, 2 * PERIOD, 12 * PERIOD)
    with pytest.raises(tran.WindowError, match="not inside"):
        tran.fundamental_phasor(time, voltage + 0, F0, -1 * PERIOD, 4 * PERIOD)


def test_window_must_hold_whole_periods():
    time = uneven_time(10 * PERIOD, seed=3)
    with pytest.raises(tran.WindowError, match="whole number"):
        tran.fundamental_phasor(time, tone(time, 1.0, 0.0), F0, 0.0, 4.5 * PERIOD)


def test_time_must_increase():
    time = np.array([0.0, 1e-12, 1e-12, 2e-12])
    with pytest.raises(tran.WindowError, match="does not increase"):
        tran.fundamental_phasor(time, np.zeros(4), 1e12, 0.0, 1e-12)


def test_trim_to_periods():
    stop = tran.trim_to_periods(40e-9, 60e-9, F0)
    assert stop == pytest.approx(40e-9 + 48 / F0)
    assert tran.whole_periods(40e-9, stop, F0) == 48


def test_gain_against_available_voltage():
    # -40 dBm available from 50 ohm is 3.162 mV peak on a matched load
    available = tran.available_voltage(-40.0)
    assert available == pytest.approx(np.sqrt(2 * 50 * 1e-7), rel=1e-12)
    assert tran.gain_db(4 * available * np.exp(1j), -40.0) == pytest.approx(20 * np.log10(4), abs=1e-9)


def settling_waveform(edge, before, after, overshoot, tau, stop, seed):
    # amplitude after * (1 + overshoot * exp(-(t - edge) / tau)) once past the edge
    time = uneven_time(stop, seed)
    envelope = np.where(
        time < edge, before, after * (1 + overshoot * np.exp(-(time - edge) / tau))
    )
    return time, envelope * np.cos(2 * np.pi * F0 * time + 0.4)


@pytest.mark.parametrize("before, after, overshoot", [(1.0, 0.25, 1.0), (0.25, 1.0, -0.8)])
def test_settling_time_in_both_directions(before, after, overshoot):
    edge, tau, stop = 20e-9, 2e-9, 60e-9
    time, voltage = settling_waveform(edge, before, after, overshoot, tau, stop, seed=4)
    settle_time = tran.settling(time, voltage, F0, edge, stop, final_periods=10)

    # the envelope is within 0.1 dB once |overshoot| exp(-x / tau) is below the bound
    bound = 10 ** (0.1 / 20) - 1 if overshoot > 0 else 1 - 10 ** (-0.1 / 20)
    expected = tau * np.log(abs(overshoot) / bound)
    assert abs(settle_time - expected) < PERIOD


def test_settling_is_measured_from_the_edge():
    edge, tau, stop = 35e-9, 1e-9, 60e-9
    time, voltage = settling_waveform(edge, 1.0, 0.5, 1.0, tau, stop, seed=5)
    expected = tau * np.log(1 / (10 ** (0.1 / 20) - 1))
    settle_time = tran.settling(time, voltage, F0, edge, stop, final_periods=10)
    assert abs(settle_time - expected) < PERIOD


def test_settled_waveform_takes_no_time():
    time = uneven_time(30 * PERIOD, seed=6)
    assert tran.settling(time, tone(time, 1.0, 0.0), F0, 5 * PERIOD, 30 * PERIOD, 5) == 0.0


def test_settling_needs_enough_periods():
    time = uneven_time(10 * PERIOD, seed=7)
    with pytest.raises(tran.WindowError):
        tran.settling(time, tone(time, 1.0, 0.0), F0, 5 * PERIOD, 10 * PERIOD, 5)
