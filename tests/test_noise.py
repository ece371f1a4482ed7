import numpy as np
import pytest

from safegain import noise
from safegain.wrdata import WrdataError

K = 1.380649e-23


def test_channel_centres():
    centres = noise.channel_centres()
    assert len(centres) == 16
    assert centres[0] == 2405e6
    assert centres[-1] == 2480e6
    np.testing.assert_allclose(np.diff(centres), 5e6)


# matched pad of 20 dB loss, simulated by ngspice with the source resistor in the deck

def test_pad_at_290_kelvin_has_nf_equal_to_loss(ngspice):
    frequency, inoise = noise.read_noise(ngspice("tpad_noise.sp") / "noise.txt")
    np.testing.assert_allclose(frequency, noise.channel_centres())
    figure = noise.channel_noise_figure_db(frequency, inoise, 16.85)
    np.testing.assert_allclose(figure, 20.0, atol=1e-3)


def test_pad_when_hot_has_nf_of_its_own_temperature(ngspice):
    # F = 1 + (L - 1) T / 290 for a pad at T, with the source still at 290 K
    frequency, inoise = noise.read_noise(ngspice("tpad_noise.sp", temperature=85) / "noise.txt")
    expected = 10 * np.log10(1 + 99 * (85 + 273.15) / 290)
    assert expected - 20 > 0.8
    figure = noise.channel_noise_figure_db(frequency, inoise, 85)
    np.testing.assert_allclose(figure, expected, atol=1e-3)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_source_resistor_alone_gives_zero_db(celsius):
    inoise = np.sqrt(4 * K * (celsius + 273.15) * 50)
    assert noise.noise_figure_db(inoise, celsius) == pytest.approx(0.0, abs=1e-9)


def test_noise_factor_is_referred_to_290_kelvin():
    # doubling the density of a source held at 358.15 K adds 358.15 / 290 to F
    inoise = np.sqrt(2 * 4 * K * 358.15 * 50)
    assert noise.noise_factor(inoise, 85.0) == pytest.approx(1 + 358.15 / 290, rel=1e-12)


def test_noise_below_source_raises():
    with pytest.raises(ValueError):
        noise.noise_figure_db(np.sqrt(4 * K * 300 * 50) / 10, 27.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_nf_in_both_orders(order):
    frequency = noise.channel_centres()
    factor = np.linspace(1.5, 2.5, 16)[::order]
    factor[7] = 3.0
    inoise = np.sqrt(4 * K * 50 * (290 * factor))
    figure = noise.channel_noise_figure_db(frequency, inoise, 16.85)
    assert figure.max() == pytest.approx(10 * np.log10(3.0), abs=1e-9)
    assert figure.min() == pytest.approx(10 * np.log10(1.5), abs=1e-9)


def test_coarse_sweep_is_interpolated_at_the_channels():
    # density linear in frequency, F = 2 at 2.4 GHz rising to F = 3 at 2.5 GHz
    frequency = np.array([2.3e9, 2.4e9, 2.5e9, 2.6e9])
    factor = 1 + (frequency - 2.3e9) / 1e8
    inoise = np.sqrt(4 * K * 290 * 50 * factor)
    figure = noise.channel_noise_figure_db(frequency, inoise, 16.85)
    expected = 10 * np.log10(1 + (noise.channel_centres() - 2.3e9) / 1e8)
    np.testing.assert_allclose(figure, expected, atol=1e-9)


def test_sweep_that_misses_the_band_raises():
    frequency = np.array([2.41e9, 2.5e9])
    with pytest.raises(ValueError, match="do not cover"):
        noise.channel_noise_figure_db(frequency, [1e-9, 1e-9], 27.0)


def test_reads_headers(tmp_path):
    frequency = [2.4e9, 2.5e9]
    path = tmp_path / "noise.txt"
    path.write_text(
        " frequency       inoise_spectrum frequency       onoise_spectrum\n"
        " 2.40000000e+09  1.0e-09  2.40000000e+09  5.0e-10\n"
        " 2.50000000e+09  2.0e-09  2.50000000e+09  6.0e-10\n"
    )
    np.testing.assert_allclose(noise.read_noise(path), [frequency, [1e-9, 2e-9]])

    path.write_text(
        " frequency       onoise_spectrum inoise_spectrum\n"
        " 2.40000000e+09  5.0e-10  1.0e-09\n"
        " 2.50000000e+09  6.0e-10  2.0e-09\n"
    )
    np.testing.assert_allclose(noise.read_noise(path), [frequency, [1e-9, 2e-9]])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        (" 2.4e9 1e-9 2.4e9 5e-10\n 2.5e9 1e-9 2.5e9 5e-10\n", "no header"),
        (" 2.4e9 1e-9\n 2.5e9\n", "columns"),
        (" 2.4e9 1e-9\n 2.5e9 x\n", "not a number"),
        (" 2.4e9 1e-9\n 2.5e9 nan\n", "not a number"),
        (" 2.4e9 1e-9\n 2.5e9 1e999\n", "non-finite"),
        (" 2.5e9 1e-9\n 2.4e9 1e-9\n", "does not increase"),
        (" frequency onoise_spectrum\n 2.4e9 1e-9\n", "no single column"),
    ],
)
def test_bad_noise_file(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(WrdataError, match=message):
        noise.read_noise(path)


def test_missing_noise_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        noise.read_noise(tmp_path / "noise.txt")
