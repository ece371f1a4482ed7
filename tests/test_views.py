import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from safegain import views

ROOT = Path(__file__).resolve().parents[1]
KELVIN = 27 + 273.15

FMIN = 1.6
Y_OPT = 0.014 - 0.006j
RN = 18.0


def synthetic_factors(admittances, fmin=FMIN, y_opt=Y_OPT, rn=RN):
    admittances = np.asarray(admittances, dtype=complex)
    return fmin + rn / admittances.real * np.abs(admittances - y_opt) ** 2


def source_admittances():
    impedances = np.array([50, 25, 100, 50 + 30j, 50 - 30j, 80 + 60j])
    return 1 / impedances


# fit

def test_fit_recovers_known_parameters():
    admittances = source_admittances()
    fmin, y_opt, rn = views.fit_point(admittances, synthetic_factors(admittances))
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert y_opt == pytest.approx(Y_OPT, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)


def test_fit_recovers_parameters_from_four_sources():
    admittances = source_admittances()[:4]
    fmin, y_opt, rn = views.fit_point(admittances, synthetic_factors(admittances))
    assert (fmin, y_opt, rn) == pytest.approx((FMIN, Y_OPT, RN), rel=1e-9)


def test_fit_over_frequency():
    frequency = np.array([2.3e9, 2.45e9, 2.6e9])
    fmin = np.array([1.5, 1.6, 1.7])
    y_opt = np.array([0.015 - 0.004j, 0.014 - 0.006j, 0.012 - 0.009j])
    rn = np.array([16.0, 18.0, 21.0])
    admittances = np.repeat(source_admittances()[:, None], 3, axis=1)
    factors = np.column_stack(
        [synthetic_factors(admittances[:, k], fmin[k], y_opt[k], rn[k]) for k in range(3)]
    )
    parameters = views.fit_noise_parameters(frequency, admittances, factors)
    np.testing.assert_allclose(parameters.fmin, fmin, rtol=1e-9)
    np.testing.assert_allclose(parameters.y_opt, y_opt, rtol=1e-9)
    np.testing.assert_allclose(parameters.rn, rn, rtol=1e-9)
    np.testing.assert_allclose(parameters.rn_norm, rn / 50)
    np.testing.assert_allclose(parameters.gamma_opt, (1 - 50 * y_opt) / (1 + 50 * y_opt))


def test_fit_averages_scattered_factors():
    rng = np.random.default_rng(7)
    admittances = 1 / (rng.uniform(20, 120, 12) + 1j * rng.uniform(-50, 50, 12))
    factors = synthetic_factors(admittances) * (1 + 1e-4 * rng.standard_normal(12))
    fmin, y_opt, rn = views.fit_point(admittances, factors)
    assert fmin == pytest.approx(FMIN, rel=2e-3)
    assert abs(y_opt - Y_OPT) < 0.02 * abs(Y_OPT)
    assert rn == pytest.approx(RN, rel=2e-2)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_fit_refuses_fewer_than_four_sources(count):
    admittances = source_admittances()[:count]
    with pytest.raises(views.ViewsError, match="four or more"):
        views.fit_point(admittances, synthetic_factors(admittances))


def test_fit_refuses_repeated_sources():
    admittances = source_admittances()[[0, 1, 2, 0, 1]]
    with pytest.raises(views.ViewsError, match="3 distinct"):
        views.fit_point(admittances, synthetic_factors(admittances))


def test_fit_refuses_unphysical_factors():
    admittances = source_admittances()
    with pytest.raises(views.ViewsError):
        views.fit_point(admittances, np.full(len(admittances), 0.5))


def test_fit_refuses_non_finite_factor():
    admittances = source_admittances()
    factors = synthetic_factors(admittances)
    factors[2] = np.nan
    with pytest.raises(views.ViewsError, match="non-finite"):
        views.fit_point(admittances, factors)


# touchstone

def two_port(frequency):
    omega = 2 * np.pi * frequency
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 * np.exp(-1j * omega * 1e-10)
    s[:, 1, 0] = 5 * np.exp(-1j * omega * 2e-10)
    s[:, 0, 1] = 1e-3 * np.exp(1j * omega * 1e-10)
    s[:, 1, 1] = 0.6 * np.exp(-1j * omega * 5e-11)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def noise_rows():
    frequency = np.linspace(2.3e9, 2.6e9, 4)
    gamma = np.array([0.2, 0.18, 0.15, 0.12]) * np.exp(1j * np.radians([80, 75, 70, 60]))
    return np.column_stack(
        [frequency, [3.0, 3.05, 3.1, 3.2], np.abs(gamma), np.degrees(np.angle(gamma)), [0.42, 0.43, 0.44, 0.45]]
    )


def test_written_file_reads_back_with_its_noise(tmp_path):
    network = two_port(np.linspace(0.1e9, 10e9, 100))
    rows = noise_rows()
    path = tmp_path / "amp.s2p"
    views.write_touchstone(path, network, rows, ["two-port of the test", ""])

    text = path.read_text().splitlines()
    assert text[0] == "! two-port of the test"
    assert "# Hz S RI R 50" in text

    written = skrf.Network(str(path))
    assert written.noisy
    np.testing.assert_allclose(written.f, network.f)
    np.testing.assert_allclose(written.s, network.s, rtol=1e-8, atol=1e-12)
    np.testing.assert_allclose(written.noise_freq.f, rows[:, 0])

    band = written.interpolate(skrf.Frequency.from_f(rows[:, 0], unit="Hz"))
    np.testing.assert_allclose(band.nfmin_db, rows[:, 1], atol=1e-9)
    np.testing.assert_allclose(band.g_opt, rows[:, 2] * np.exp(1j * np.radians(rows[:, 3])), atol=1e-9)
    np.testing.assert_allclose(band.rn, rows[:, 4] * 50, rtol=1e-9)

    views.check_touchstone(path, network, rows)


def test_noise_block_must_start_below_the_last_s_frequency(tmp_path):
    network = two_port(np.linspace(0.1e9, 2e9, 20))
    with pytest.raises(views.ViewsError, match="start below"):
        views.write_touchstone(tmp_path / "amp.s2p", network, noise_rows(), [])


def test_writer_refuses_other_references(tmp_path):
    network = two_port(np.linspace(0.1e9, 10e9, 20))
    network.renormalize([50, 500])
    with pytest.raises(views.ViewsError, match="50 ohm"):
        views.write_touchstone(tmp_path / "amp.s2p", network, noise_rows(), [])


# the noise deck on a resistive pad of known noise parameters

PAD_SERIES = 25.0
PAD_SHUNT = 100.0


def pad_parameters():
    # series R1 then shunt R2 at the circuit temperature, source at 290 K
    ratio = KELVIN / 290
    r1, r2 = PAD_SERIES, PAD_SHUNT
    rn = ratio * (r1 + r1**2 / r2)
    y_opt = 1 / np.sqrt(r1 * r2 + r1**2)
    fmin = 1 + ratio * (2 * r1 / r2 + 2 * np.sqrt(r1 / r2 + (r1 / r2) ** 2))
    return fmin, y_opt, rn


@pytest.fixture
def pad_runs(tmp_path):
    deck = (ROOT / "benches" / "views_noise.sp").read_text().splitlines()
    lines = []
    for line in deck:
        if line.startswith(".include"):
            lines += [".param vdd=1.8", ".temp 27"]
        elif line.startswith("xdut "):
            lines += [f"r1 rfin rfout {PAD_SERIES}", f"r2 rfout 0 {PAD_SHUNT}"]
        else:
            lines.append(line)
    (tmp_path / "pad.sp").write_text("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def test_noise_deck_gives_the_pad_parameters(pad_runs):
    fmin, y_opt, rn = pad_parameters()
    for mode in views.MODES:
        result = views.reduce_mode(pad_runs, mode, 27.0)
        parameters = result.parameters
        np.testing.assert_allclose(parameters.fmin, fmin, rtol=1e-4)
        np.testing.assert_allclose(parameters.y_opt, y_opt, rtol=1e-4, atol=1e-7)
        np.testing.assert_allclose(parameters.rn, rn, rtol=1e-4)
        assert result.sources >= 4
        np.testing.assert_allclose(result.nf50_fit_db, result.nf50_db, atol=1e-4)

        # the pad's own figure at 50 ohm, and the noisy load adds to it
        expected = 1 + KELVIN / 290 * (PAD_SERIES + (50 + PAD_SERIES) ** 2 / PAD_SHUNT) / 50
        np.testing.assert_allclose(result.nf50_db, 10 * np.log10(expected), atol=1e-5)
        assert np.all(result.nf50_bench_db > result.nf50_db + 0.01)


def test_noise_post_writes_its_tables(pad_runs, monkeypatch, capsys):
    for key, value in {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.8", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    monkeypatch.setenv("SIGNOFF_DIR", str(pad_runs))
    assert views.main(["noise"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    fmin, _, rn = pad_parameters()
    assert float(printed["hg_nfmin_db"]) == pytest.approx(10 * np.log10(fmin), abs=1e-4)
    assert float(printed["lg_rn_norm"]) == pytest.approx(rn / 50, abs=1e-4)

    header, table = views.read_noise_table(pad_runs / "noise_parameters_hg.txt")
    assert header["corner"] == "tt" and header["temp"] == "27"
    np.testing.assert_allclose(table[:, 0], np.linspace(2.3e9, 2.6e9, 31))


def test_noise_post_fails_on_a_missing_run(pad_runs, monkeypatch, capsys):
    for key, value in {"CORNER": "tt", "PROCESS": "tt", "VDD": "1.8", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    monkeypatch.setenv("SIGNOFF_DIR", str(pad_runs))
    (pad_runs / "noise_1_3.txt").unlink()
    assert views.main(["noise"]) == 1
    assert "not numbered" in capsys.readouterr().err


def test_noise_post_needs_the_temperature(pad_runs, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(pad_runs))
    assert views.main(["noise"]) == 1
    assert "is not set" in capsys.readouterr().err
