import re
import shutil

import numpy as np
import pytest

from safegain import iip3, model, modeldecks, tones, tran
from safegain.benchrun import BenchError

F0 = modeldecks.CENTRE
TOP = tran.available_voltage(modeldecks.LEVELS_DBM[-1])

# a1 and a3 near those of the runs at tt, a3/a1 about 20 /V^2 at 178 degrees
A1 = 0.54 * np.exp(2.9j)
A3 = A1 * 20 * np.exp(np.radians(178) * 1j)

# the gate offset seen in the 60 ns tones: a few microvolts at the onset of the top level,
# growing with the square of the tone and decaying through the gate feed, and a drift of
# about 0.3 uV a window at every level, with the gain moving about 6 ppm per microvolt
SEEN = {"onset": -3e-6, "feed": 140e-9, "drift": 0.3e-6, "sensitivity": 6.0}
SHORT_FEED = SEEN | {"feed": 10e-9, "stop": 90e-9}
# the drift alone moves every level alike, which only a1 takes
DRIFT = SEEN | {"onset": 0.0}
# the long tones at tight tolerances: the offset across Rg walks as seen, but the gain does not follow it
WALK = SEEN | {"sensitivity": 0.0}


def write_tone(path, level, a1, a3, fifth=0.0, onset=0.0, feed=140e-9, drift=0.0, sensitivity=0.0,
               stop=modeldecks.STOP_TIME):
    """A tone as wrdata writes it, whose gain follows the mean voltage across Rg.

    Every saved node carries the same tone, the gate node the offset too
    and the bias line neither.
    """
    time = np.arange(0, stop + 1e-15, 2e-12)
    amplitude = tran.available_voltage(level)
    offset = onset * (amplitude / TOP) ** 2 * np.exp(-time / feed) + drift * time / tones.WINDOW
    phasor = (a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * fifth * amplitude**5) * (1 + sensitivity * offset)
    output = (phasor * np.exp(2j * np.pi * F0 * time)).real
    columns = [time, output, time, 0.7 + offset + output]
    for _ in modeldecks.TONE_NODES[2:-1]:
        columns += [time, output]
    columns += [time, np.full_like(time, 0.7)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_tones(folder, a1=A1, a3=A3, levels=modeldecks.LEVELS_DBM, **options):
    for level in levels:
        write_tone(folder / f"{modeldecks.tone_name(level)}.txt", level, a1, a3, **options)


@pytest.fixture(scope="session")
def seen_tones(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seen")
    write_tones(folder, **SEEN)
    return folder


@pytest.fixture(scope="session")
def settled_tones(tmp_path_factory):
    """Tones of the seen offset and drift through a gate feed of 10 ns, which settles within 90 ns."""
    folder = tmp_path_factory.mktemp("settled")
    write_tones(folder, **SHORT_FEED)
    return folder


@pytest.fixture
def seen(seen_tones, tmp_path):
    """A copy of the five tones of the seen offset and drift."""
    folder = tmp_path / "seen"
    shutil.copytree(seen_tones, folder)
    return folder


def assert_known_answer(distortion, a1=A1, a3=A3):
    # linear interpolation between 2 ps samples reads every level (w h)^2 / 12 low, which a1 takes
    assert distortion.fit.a1 == pytest.approx(a1, rel=2e-4)
    assert model.intercept_dbm(a1, distortion.fit.a3) == pytest.approx(model.intercept_dbm(a1, a3), abs=0.05)
    assert distortion.fit.a3 == pytest.approx(a3, rel=0.02)


UNDECAYED = pytest.mark.xfail(
    strict=True,
    reason="the onset's offset across Rg grows with the square of the tone and has not decayed by 60 ns,"
    " so the windows read its effect on the gain as a cubic term",
)


@pytest.mark.parametrize("reduction", [
    "regression",
    pytest.param("mean", marks=UNDECAYED),
    pytest.param("last", marks=UNDECAYED),
])
def test_reduction_returns_the_known_intercept(seen_tones, reduction):
    assert_known_answer(tones.reduce_tones(seen_tones, reduction=reduction))


@pytest.mark.parametrize("reduction", tones.REDUCTIONS)
def test_reduction_returns_the_known_intercept_when_the_gain_ignores_the_walk(tmp_path, reduction):
    write_tones(tmp_path, **WALK)

    assert_known_answer(tones.reduce_tones(tmp_path, reduction=reduction))


@pytest.mark.parametrize("reduction", tones.REDUCTIONS)
def test_reductions_agree_on_a_settled_long_tone(settled_tones, reduction):
    # the windows start after five time constants of the feed and run to the end of the data
    start = 50e-9
    distortion = tones.reduce_tones(settled_tones, reduction=reduction, start=start)

    assert_known_answer(distortion)
    windows = tones.tone_windows(settled_tones / f"{modeldecks.tone_name(-36.0)}.txt", start)
    assert len(windows.starts) == int((90e-9 - start) / tones.WINDOW)


def test_swapped_sign_and_doubled_cubic_term_are_caught(seen_tones):
    distortion = tones.reduce_tones(seen_tones)

    for wrong in (-A3, 2 * A3):
        with pytest.raises(AssertionError):
            assert_known_answer(distortion, a3=wrong)


def test_unknown_reduction_fails(seen_tones):
    with pytest.raises(ValueError, match="no reduction 'median'"):
        tones.reduce_tones(seen_tones, reduction="median")


def test_regression_without_a_moving_offset_fails(tmp_path):
    write_tones(tmp_path)

    with pytest.raises(BenchError, match="nothing to regress on"):
        tones.reduce_tones(tmp_path, reduction="regression")


def test_quadrature_cubic_term_fails_lg_iip3(tmp_path):
    # a3 at 90 degrees to a1, sized for an intercept of -8 dBm
    a1 = 0.5
    amplitude = tran.available_voltage(-8.0)
    a3 = 1j * 4 / 3 * a1 / amplitude**2
    write_tones(tmp_path, a1, a3, **DRIFT)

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
    write_tones(tmp_path, a1, a3, fifth=2e5, **DRIFT)

    _, distortion = tones.lg_intercept(tmp_path, a1)
    assert distortion.check.change > 0.10

    write_tones(tmp_path, a1, a3, **DRIFT)
    _, distortion = tones.lg_intercept(tmp_path, a1)
    assert distortion.check.change < 0.01


def test_missing_tone_fails(seen):
    (seen / f"{modeldecks.tone_name(modeldecks.LEVELS_DBM[1])}.txt").unlink()

    with pytest.raises(BenchError, match="no such file"):
        tones.reduce_tones(seen)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "word":
        lines[1000] = lines[1000].replace("e", "x", 1)
    elif how == "column":
        lines[1000] = lines[1000].rsplit(" ", 1)[0]
    elif how == "empty":
        lines = []
    elif how == "cut":
        lines = lines[: len(lines) * 2 // 3]
    elif how == "short":
        lines = lines[: len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how, message", [
    ("word", "not a number"),
    ("column", "columns"),
    ("empty", "no data"),
    ("cut", "end at different times"),
    ("short", "fewer than three windows"),
])
def test_garbled_tone_fails(seen, how, message):
    garble(seen / f"{modeldecks.tone_name(modeldecks.LEVELS_DBM[2])}.txt", how)

    for reduction in tones.REDUCTIONS:
        with pytest.raises(BenchError, match=message):
            tones.reduce_tones(seen, reduction=reduction)


def printed_intercepts(lines):
    return [float(re.search(r"iip3 (\S+) dBm from the tones alone", line)[1]) for line in lines]


def test_fit_prints_every_reduction(seen_tones, tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(f"lg_gain_db = {20 * np.log10(abs(A1)):.6f}\n")

    assert tones.main(["fit", str(seen_tones), "--model-log", str(log)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "8 windows from 24 ns to the end, -48, -45, -42, -39, -36 dBm"
    assert [line.split(":")[0] for line in lines[-3:]] == list(tones.REDUCTIONS)
    assert printed_intercepts(lines[-3:-2]) == pytest.approx([model.intercept_dbm(A1, A3)], abs=0.05)
    with_model = float(re.search(r"iip3 (\S+) dBm with the model's low gain", lines[-3])[1])
    assert with_model == pytest.approx(model.intercept_dbm(A1, A3), abs=0.05)


def test_fit_of_three_long_tones_in_their_own_folders(settled_tones, tmp_path, capsys):
    folders = []
    for level in (-48.0, -42.0, -36.0):
        folder = tmp_path / f"tt_level_dbm_{level}"
        folder.mkdir()
        shutil.copy(settled_tones / f"{modeldecks.tone_name(level)}.txt", folder)
        folders.append(str(folder))

    assert tones.main(["fit", "--start-ns", "50", *folders]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "9 windows from 50 ns to the end, -48, -42, -36 dBm"
    assert printed_intercepts(lines[-3:]) == pytest.approx([model.intercept_dbm(A1, A3)] * 3, abs=0.05)


def test_fit_of_a_garbled_folder_fails(seen, capsys):
    garble(seen / f"{modeldecks.tone_name(-42.0)}.txt", "word")

    assert tones.main(["fit", str(seen)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_fit_of_a_folder_without_tones_fails(tmp_path, capsys):
    assert tones.main(["fit", str(tmp_path)]) == 1
    assert "no tone file" in capsys.readouterr().err


def test_long_tone_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER", "SIGNOFF_LEVEL_DBM"):
        monkeypatch.delenv(name, raising=False)

    assert tones.main(["long", "--stop-ns", "840", "--settled-ns", "700"]) == 1
    assert "not set" in capsys.readouterr().err
