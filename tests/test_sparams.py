import numpy as np
import pytest
import skrf

from safegain import sparams
from safegain.touchstone import read_touchstone


def two_port(frequency, s, references=(50.0, 50.0)):
    return skrf.Network(
        frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"),
        s=np.asarray(s, dtype=complex),
        z0=list(references),
    )


# matched 50 to 500 ohm pad of 20 dB loss, simulated by ngspice

def test_matched_pad_gain_is_loss_plus_impedance_step(ngspice):
    network = sparams.renormalize(read_touchstone(ngspice("tpad_sp.sp") / "pad.s2p"))

    # available source power 1/L reaches 500 ohm, so the voltage gain is 10 dB - L
    np.testing.assert_allclose(sparams.voltage_gain_db(network), -10.0, atol=1e-4)
    assert np.all(sparams.s11_db(network) < -60)
    assert np.all(np.abs(network.s[:, 1, 1]) < 1e-3)

    # a matched reciprocal two-port has mu = 1 / |S21|**2
    np.testing.assert_allclose(sparams.mu(network), 100.0, rtol=1e-4)
    assert sparams.least_mu(network)[0] == pytest.approx(100.0, rel=1e-4)


def test_pad_without_renormalization_is_not_matched(ngspice):
    network = read_touchstone(ngspice("tpad_sp.sp") / "pad.s2p")

    # at 50 ohm the 500 ohm side is far from matched and the gain is another number
    assert np.all(np.abs(network.s[:, 1, 1]) > 0.8)
    assert np.all(np.abs(sparams.voltage_gain_db(network) + 10.0) > 10)


def test_gain_agrees_with_direct_ac_simulation(ngspice):
    folder = ngspice("amp_sp.sp")
    network = sparams.renormalize(read_touchstone(folder / "amp.s2p"))
    ac = np.loadtxt(folder / "ac.txt")

    # the ac copy is driven by 1 V behind 50 ohm, so the available voltage is 0.5 V
    direct = 20 * np.log10(np.hypot(ac[:, 1], ac[:, 2]) / 0.5)
    np.testing.assert_allclose(ac[:, 0], network.f, rtol=1e-6)
    np.testing.assert_allclose(sparams.voltage_gain_db(network), direct, atol=1e-3)

    # the stage is far from reciprocal, so S12 in place of S21 would show
    reverse = 20 * np.log10(np.abs(network.s[:, 0, 1])) + 10
    assert np.all(np.abs(reverse - direct) > 20)


def test_gain_of_non_reciprocal_two_port():
    network = two_port([2.44e9], [[[0, 0.05], [4, 0]]], references=(50, 500))
    gain = sparams.voltage_gain_db(network)[0]
    assert gain == pytest.approx(20 * np.log10(4) + 10, abs=1e-9)


def test_gain_with_equal_references():
    network = two_port([2.44e9], [[[0, 0.05], [0.25, 0]]])
    assert sparams.voltage_gain_db(network)[0] == pytest.approx(-12.0412, abs=1e-4)


# stability figures that follow in closed form from the definitions

def test_mu_unilateral():
    # with S12 = 0, mu = 1 / |S22| for any S11 and S21
    network = two_port([1e9], [[[0.6j, 0], [3, 0.5]]])
    assert sparams.mu(network)[0] == pytest.approx(2.0, abs=1e-12)


def test_mu_matched():
    # with S11 = S22 = 0, mu = 1 / |S12 S21|
    network = two_port([1e9], [[[0, 0.1], [4, 0]]])
    assert sparams.mu(network)[0] == pytest.approx(2.5, abs=1e-12)


@pytest.mark.parametrize("reactance", [0.3, 1.0, -2.5])
def test_lossless_series_reactance_is_on_the_boundary(reactance):
    # normalized series reactance x: S11 = S22 = jx / (2 + jx), S21 = S12 = 2 / (2 + jx);
    # a lossless two-port gives mu = 1
    x = 1j * reactance
    network = two_port([1e9], [[[x / (2 + x), 2 / (2 + x)], [2 / (2 + x), x / (2 + x)]]])
    assert sparams.mu(network)[0] == pytest.approx(1.0, abs=1e-12)


# band limits

@pytest.mark.parametrize("values", [[9.0, 3.0, 4.0, 7.0, 1.0], [1.0, 7.0, 4.0, 3.0, 9.0]])
def test_band_extremes_in_both_orders(values):
    frequency = [2.40e9, 2.405e9, 2.44e9, 2.48e9, 2.485e9]
    least, greatest = sparams.band_extremes(frequency, values)
    assert (least, greatest) == (min(values[1:4]), max(values[1:4]))


def test_band_includes_printed_edges():
    assert sparams.band_extremes([2.4049999999e9, 2.4800000001e9], [1.0, 2.0]) == (1.0, 2.0)


def test_empty_band_raises():
    with pytest.raises(sparams.BandError, match="no points"):
        sparams.band_extremes([2.3e9, 2.5e9], [1.0, 2.0])


def test_non_finite_in_band_raises():
    with pytest.raises(sparams.BandError, match="non-finite"):
        sparams.band_extremes([2.405e9, 2.44e9, 2.48e9], [1.0, -np.inf, 2.0])


@pytest.mark.parametrize("frequency", [[2.405e9, 2.42e9, 2.44e9], [2.44e9, 2.46e9, 2.48e9]])
def test_band_needs_both_edges(frequency):
    with pytest.raises(sparams.BandError, match="do not reach"):
        sparams.band_extremes(frequency, [1.0, 2.0, 3.0])


def test_file_that_stops_mid_band_raises(cases):
    network = read_touchstone(cases / "half_band.s2p")
    with pytest.raises(ValueError, match="do not reach"):
        sparams.band_extremes(network.f, sparams.s11_db(network))


@pytest.mark.parametrize("order, where", [(1, 1.2e10), (-1, 1e8)])
def test_least_mu_in_both_orders(order, where):
    # mu = 1 / |S22| with S12 = 0, and the 12 GHz point past the span is judged too
    frequency = [1e8, 3e9, 1e10, 1.2e10]
    s22 = [0.25, 0.5, 1 / 3, 0.9][::order]
    s = [[[0.3, 0], [2, value]] for value in s22]
    least, at = sparams.least_mu(two_port(frequency, s))
    assert least == pytest.approx(1 / 0.9, rel=1e-12)
    assert at == where


def test_least_mu_over_a_given_span():
    frequency = [1e7, 5e9, 3e10]
    s = [[[0.3, 0], [2, value]] for value in (0.5, 0.8, 0.25)]
    assert sparams.least_mu(two_port(frequency, s), span=(1e7, 3e10)) == pytest.approx((1.25, 5e9), rel=1e-12)


@pytest.mark.parametrize(
    "frequency, span",
    [([3e9, 5e9, 1e10], (0.1e9, 10e9)), ([1e8, 3e9, 5e9], (0.1e9, 10e9)), ([1e8, 3e9, 1e10], (1e7, 3e10))],
)
def test_least_mu_needs_the_whole_span(frequency, span):
    s = [[[0.3, 0], [2, 0.5]]] * 3
    with pytest.raises(sparams.BandError, match="do not reach"):
        sparams.least_mu(two_port(frequency, s), span=span)


def test_least_mu_refuses_a_non_finite_point():
    # the point past the span is judged too, so its NaN fails the sweep
    frequency = [1e8, 5e9, 1e10, 2e10]
    s = [[[0.3, 0], [2, 0.5]]] * 3 + [[[np.nan, 0], [2, 0.5]]]
    with pytest.raises(sparams.BandError, match="non-finite"):
        sparams.least_mu(two_port(frequency, s))
