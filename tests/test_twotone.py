import numpy as np
import pytest

from safegain import iip3, tran, twotone

LOW = 2.44e9
HIGH = 2.45e9
WINDOW = (100e-9, 200e-9)
SHIFT = 50e-9
STOP = 260e-9
A1 = 0.6
A3 = -0.4


def uneven_time(stop, seed, mean_step=2e-12):
    # steps from 0.8 to 1.2 times the mean, like a solver's
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.8, 1.2, int(1.3 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def two_tones(time, amplitude, low=LOW, high=HIGH):
    return amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.7))


def cubic_case(amplitude, a1=A1, a3=A3, seed=1):
    """Source at twice the available voltage, output a1 x + a3 x**3 of the available voltage x."""
    time = uneven_time(STOP, seed)
    drive = two_tones(time, amplitude)
    return time, 2 * drive, a1 * drive + a3 * drive**3


def expected_intercept(amplitude, a1, a3):
    # fundamental a1 A + (9/4) a3 A**3 against the product (3/4) a3 A**3
    ratio_db = 20 * np.log10(abs(a1 * amplitude + 2.25 * a3 * amplitude**3) / abs(0.75 * a3 * amplitude**3))
    return 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3) + ratio_db / 2


def write_run(folder, time, source, output):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f" {t:.12e} {v:.12e} {s:.12e}" for t, v, s in zip(time, output, source))
    (folder / twotone.WAVEFORM).write_text(f" time v(rfout) v(src)\n{rows}\n")
    return folder


def test_products_of_a_cubic():
    amplitude = 0.03
    time, source, output = cubic_case(amplitude)
    products = twotone.measure(time, source, output, LOW, HIGH, *WINDOW)

    assert products.input_dbm() == pytest.approx([-20.46, -20.46], abs=0.01)
    assert abs(products.output[2]) == pytest.approx(0.75 * abs(A3) * amplitude**3, rel=1e-3)
    assert abs(products.output[3]) == pytest.approx(0.75 * abs(A3) * amplitude**3, rel=1e-3)
    for intercept in products.intercepts_dbm():
        assert intercept == pytest.approx(expected_intercept(amplitude, A1, A3), abs=0.01)


def test_intercept_agrees_with_the_cubic_fit_at_low_level():
    time, source, output = cubic_case(0.01, a1=0.5, a3=-2.0)
    products = twotone.measure(time, source, output, LOW, HIGH, *WINDOW)
    wanted = iip3.iip3_dbm(iip3.CubicFit(0.5, -2.0))
    assert products.intercepts_dbm() == pytest.approx([wanted, wanted], abs=0.02)


def test_gain_is_against_the_available_voltage():
    time, source, output = cubic_case(0.001, a1=0.5, a3=0.0)
    output = output + 1e-9 * np.cos(2 * np.pi * (2 * LOW - HIGH) * time)
    output = output + 1e-9 * np.cos(2 * np.pi * (2 * HIGH - LOW) * time)
    products = twotone.measure(time, source, output, LOW, HIGH, *WINDOW)
    assert products.gain_db() == pytest.approx([20 * np.log10(0.5)] * 2, abs=1e-3)


def test_complex_products():
    # a cubic term in quadrature still makes products of the full size
    time = uneven_time(STOP, seed=4)
    lower, upper = twotone.intermod_frequencies(LOW, HIGH)
    source = 2 * two_tones(time, 0.01)
    output = 0.05 * np.cos(2 * np.pi * LOW * time + 1.0) + 0.05 * np.cos(2 * np.pi * HIGH * time - 0.3)
    output += 2e-5 * np.sin(2 * np.pi * lower * time) + 3e-5 * np.cos(2 * np.pi * upper * time + 2.0)
    products = twotone.measure(time, source, output, LOW, HIGH, *WINDOW)

    assert np.angle(products.output[0]) == pytest.approx(1.0, abs=1e-3)
    assert np.angle(products.output[2]) == pytest.approx(-np.pi / 2, abs=1e-3)
    assert abs(products.output[3]) == pytest.approx(3e-5, rel=1e-3)
    assert products.intercepts_dbm()[0] == pytest.approx(-30 + 20 * np.log10(0.05 / 2e-5) / 2, abs=0.01)


def test_window_of_part_periods_is_refused():
    time, source, output = cubic_case(0.01)
    with pytest.raises(tran.WindowError, match="whole number"):
        twotone.measure(time, source, output, LOW, HIGH, 100e-9, 190.3e-9)


def test_window_must_separate_the_tones():
    # 1220 periods of the low tone, but 1220.5 of the high one
    time = uneven_time(0.6e-6, seed=5, mean_step=10e-12)
    drive = two_tones(time, 0.01, LOW, 2.441e9)
    with pytest.raises(tran.WindowError, match="whole number"):
        twotone.measure(time, 2 * drive, drive, LOW, 2.441e9, 0.0, 0.5e-6)


def test_unequal_tones_are_refused():
    time = uneven_time(STOP, seed=6)
    source = 2 * (0.01 * np.cos(2 * np.pi * LOW * time) + 0.012 * np.cos(2 * np.pi * HIGH * time))
    with pytest.raises(ValueError, match="source tones differ"):
        twotone.measure(time, source, source, LOW, HIGH, *WINDOW)


def test_figures_and_settling(tmp_path):
    time, source, output = cubic_case(0.03)
    steady = twotone.reduce_folder(write_run(tmp_path / "steady", time, source, output), LOW, HIGH, WINDOW, SHIFT)
    figures = dict(steady)
    assert figures["pin_dbm"] == pytest.approx(-20.46, abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected_intercept(0.03, A1, A3), abs=0.01)
    assert figures["settle_im3_db"] < 0.01

    # a cubic term that dies away with 60 ns is still moving at 100 ns
    drive = source / 2
    fading = output + A3 * np.exp(-time / 60e-9) * drive**3
    moving = dict(twotone.reduce_folder(write_run(tmp_path / "moving", time, source, fading), LOW, HIGH, WINDOW, SHIFT))
    assert moving["settle_im3_db"] > 0.1


def test_slopes_of_a_cubic(tmp_path):
    levels = []
    for amplitude in (0.01, 0.0316):
        folder = write_run(tmp_path / f"level_{amplitude}", *cubic_case(amplitude))
        levels.append((folder.name, dict(twotone.reduce_folder(folder, LOW, HIGH, WINDOW, SHIFT))))
    (_, _, rise), = twotone.slopes(levels[::-1])
    assert rise["out_low_dbm"] == pytest.approx(1.0, abs=0.005)
    assert rise["im3_lower_dbm"] == pytest.approx(3.0, abs=0.01)
    assert rise["im3_upper_dbm"] == pytest.approx(3.0, abs=0.01)


REDUCE = ["reduce", "--tones", "2.44e9", "2.45e9", "--window-ns", "100", "200", "--shift-ns", "50"]


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *cubic_case(0.01))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = twotone.main(REDUCE)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert list(figures) == list(twotone.FIGURES)
    assert float(figures["pin_dbm"]) == pytest.approx(-30.0, abs=0.01)
    assert float(figures["iip3_upper_dbm"]) == pytest.approx(expected_intercept(0.01, A1, A3), abs=0.01)


def test_main_fails_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main(REDUCE) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_a_window_past_the_data(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *cubic_case(0.01))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main([*REDUCE[:-1], "100"]) == 1
    assert "not inside the data" in capsys.readouterr().err


def reduced_level(folder, amplitude, monkeypatch, capsys):
    write_run(folder, *cubic_case(amplitude))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert twotone.main(REDUCE) == 0
    (folder / "post.log").write_text(capsys.readouterr().out)
    return str(folder)


def test_levels(tmp_path, monkeypatch, capsys):
    folders = [reduced_level(tmp_path / name, level, monkeypatch, capsys) for name, level in (("b", 0.0316), ("a", 0.01))]
    assert twotone.main(["levels", "--settle-db", "0.05", *folders]) == 0
    settled, line = capsys.readouterr().out.splitlines()
    assert settled.startswith("b, a: settled, ")
    assert line.startswith("a to b, dB per dB: out_low_dbm 0.999, im3_lower_dbm 3.00")


def test_one_level_is_judged_for_settling_alone(tmp_path, monkeypatch, capsys):
    folder = reduced_level(tmp_path / "a", 0.01, monkeypatch, capsys)
    assert twotone.main(["levels", "--settle-db", "0.05", folder]) == 0
    assert capsys.readouterr().out.splitlines() == ["a: settled, no IM3 product moved more than 0.05 dB between the windows"]


def test_levels_judge_settling(tmp_path, monkeypatch, capsys):
    folders = [reduced_level(tmp_path / name, level, monkeypatch, capsys) for name, level in (("a", 0.01), ("b", 0.0316))]
    assert twotone.main(["levels", "--settle-db", "0", *folders]) == 1
    assert "a: not settled" in capsys.readouterr().out


def test_levels_refuse_a_bad_log(tmp_path, monkeypatch, capsys):
    folders = [reduced_level(tmp_path / name, level, monkeypatch, capsys) for name, level in (("a", 0.01), ("b", 0.0316))]
    log = tmp_path / "b" / "post.log"
    text = log.read_text()
    log.write_text(text.replace("gain_db = ", "gain_db = x"))
    assert twotone.main(["levels", "--settle-db", "0.05", *folders]) == 1
    assert "not a number" in capsys.readouterr().err

    log.write_text("\n".join(text.splitlines()[:-1]))
    assert twotone.main(["levels", "--settle-db", "0.05", *folders]) == 1
    assert "no settle_im3_db" in capsys.readouterr().err
