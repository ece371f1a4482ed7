import pytest

from safegain import band

HARNESS = """* band
.param band_start_hz=2.405e9 band_stop_hz=2.48e9 channels=16
.csparam channels={channels}
vdd vdd_ext 0 {vdd}
"""


def test_harness_band():
    assert band.read_band() == (2.405e9, 2.48e9, 16)
    assert band.BAND == (2.405e9, 2.48e9)


def test_band_from_param_lines(tmp_path):
    path = tmp_path / "harness.spice"
    path.write_text(".PARAM other=1 channels=4\n.param band_start_hz=1e9\n.param band_stop_hz=2e9\n")
    assert band.read_band(path) == (1e9, 2e9, 4)


@pytest.mark.parametrize(
    "old, new",
    [
        ("band_stop_hz=2.48e9 ", ""),
        ("channels=16", "channels=16.5"),
        ("channels=16", "channels=1"),
        ("2.48e9", "2.48g"),
        ("2.48e9", "{2.48e9}"),
        ("2.48e9", "2.3e9"),
        ("channels=16", "channels=16 channels=16"),
    ],
)
def test_band_fails_on_bad_param(tmp_path, old, new):
    path = tmp_path / "harness.spice"
    path.write_text(HARNESS.replace(old, new))
    with pytest.raises(ValueError):
        band.read_band(path)


def test_band_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        band.read_band(tmp_path / "harness.spice")
