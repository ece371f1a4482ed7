import numpy as np
import pytest

from safegain.touchstone import TouchstoneError, read_touchstone

HEADER = "!2-port S-parameter file\n# Hz S RI R 50\n"
ROW_1 = " 1.0e9  0.1 0.0  2.0 0.5  0.01 0.0  0.3 -0.2\n"
ROW_2 = " 2.0e9  0.2 0.1  1.5 0.7  0.02 0.0  0.4 -0.1\n"


def test_reads_ngspice_file(ngspice):
    folder = ngspice("amp_sp.sp")
    network = read_touchstone(folder / "amp.s2p")

    assert network.nports == 2
    assert len(network.f) == 101
    assert network.f[0] == pytest.approx(1e8)
    assert network.f[-1] == pytest.approx(1e10)
    np.testing.assert_allclose(network.z0, 50)

    # first row of amp.s2p, in the file order S11 S21 S12 S22
    assert network.s[0, 0, 0] == pytest.approx(1.999783e-01 - 4.696756e-03j, rel=1e-5)
    assert network.s[0, 1, 0] == pytest.approx(-2.258718 + 1.756484e-02j, rel=1e-5)
    assert network.s[0, 0, 1] == pytest.approx(5.295231e-06 + 7.095987e-04j, rel=1e-4)
    assert network.s[0, 1, 1] == pytest.approx(8.823141e-01 - 8.014448e-03j, rel=1e-5)


@pytest.mark.parametrize(
    "options, row, expected",
    [
        ("# GHz S MA R 50", "2.4 0.5 90 4 180 0.1 0 0.2 -90", (0.5j, -4, 0.1, -0.2j)),
        ("# MHz S DB R 50", "2400 -20 0 20 0 -40 0 0 180", (0.1, 10, 0.01, -1)),
        ("#", "2.4 0.5 90 4 180 0.1 0 0.2 -90", (0.5j, -4, 0.1, -0.2j)),
    ],
)
def test_formats_and_units(tmp_path, options, row, expected):
    path = tmp_path / "case.s2p"
    path.write_text(f"{options}\n{row}\n")
    network = read_touchstone(path)

    assert network.f[0] == pytest.approx(2.4e9)
    s11, s21, s12, s22 = expected
    np.testing.assert_allclose(
        network.s[0], [[s11, s12], [s21, s22]], atol=1e-12
    )


def test_reference_resistance(tmp_path):
    path = tmp_path / "case.s2p"
    path.write_text("# Hz S RI R 75\n" + ROW_1)
    np.testing.assert_allclose(read_touchstone(path).z0, 75)


def test_missing_file(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read_touchstone(tmp_path / "hg.s2p")


def test_truncated_file(cases):
    with pytest.raises(TouchstoneError, match="columns"):
        read_touchstone(cases / "truncated.s2p")


def test_garbled_file(cases):
    with pytest.raises(TouchstoneError, match="not a number"):
        read_touchstone(cases / "garbled.s2p")


def test_file_cut_in_its_last_row(cases):
    with pytest.raises(TouchstoneError, match="no line end"):
        read_touchstone(cases / "cut_last_row.s2p")


def test_last_row_needs_its_line_end(tmp_path):
    path = tmp_path / "case.s2p"
    path.write_text(HEADER + ROW_1 + ROW_2.rstrip("\n"))
    with pytest.raises(TouchstoneError, match="no line end"):
        read_touchstone(path)

    # a comment after the last row may lack it
    path.write_text(HEADER + ROW_1 + ROW_2 + "! end")
    assert read_touchstone(path).s[1, 1, 1] == pytest.approx(0.4 - 0.1j)


def test_error_is_value_error():
    assert issubclass(TouchstoneError, ValueError)


@pytest.mark.parametrize(
    "text, message",
    [
        (HEADER, "no data"),
        (HEADER + "! nothing but comments\n", "no data"),
        ("", "no option line"),
        (ROW_1 + ROW_2, "data before the option line"),
        ("!no option line\n" + ROW_1, "data before the option line"),
        (HEADER + ROW_1 + " 2.0e9  0.2 0.1  1.5 0.7  0.02 0.0  0.4\n", "columns"),
        (HEADER + " 1.0e9  0.1 0.0  2.0 0.5\n" + ROW_2, "columns"),
        (HEADER + ROW_1 + " 2.0e9 0.2 0.1 1.5 0.7 0.02 0.0 0.4 -0.1 0.0\n", "columns"),
        (HEADER + ROW_1 + ROW_2.replace("1.5", "1..5"), "not a number"),
        (HEADER + ROW_1 + ROW_2.replace("1.5", "1_5"), "not a number"),
        (HEADER + ROW_1 + ROW_2.replace("1.5", "nan"), "not a number"),
        (HEADER + ROW_1 + ROW_2.replace("1.5", "inf"), "not a number"),
        (HEADER + ROW_1 + ROW_2.replace("1.5", "1e999"), "non-finite"),
        (HEADER + ROW_2 + ROW_1, "do not increase"),
        (HEADER + ROW_1 + ROW_1, "do not increase"),
        ("# Hz S RI R\n" + ROW_1, "ends after R"),
        ("# Hz S RI R fifty\n" + ROW_1, "bad reference resistance"),
        ("# Hz S RI R 5_0\n" + ROW_1, "bad reference resistance"),
        ("# Hz S RI R -50\n" + ROW_1, "bad reference resistance"),
        ("# Hz S XY R 50\n" + ROW_1, "unknown option"),
        ("# Hz S RI MA R 50\n" + ROW_1, "given twice"),
        ("# Hz Y RI R 50\n" + ROW_1, "not supported"),
        (HEADER + "# Hz S RI R 50\n" + ROW_1, "second option line"),
        (HEADER + ROW_1 + "# Hz S RI R 50\n" + ROW_2, "option line after the data"),
        ("[Version] 2.0\n" + HEADER + ROW_1, "Touchstone 2"),
    ],
)
def test_bad_text(tmp_path, text, message):
    path = tmp_path / "case.s2p"
    path.write_text(text)
    with pytest.raises(TouchstoneError, match=message):
        read_touchstone(path)


@pytest.mark.parametrize("name", ["case.s1p", "case.s3p", "case.s4p", "case.txt"])
def test_wrong_port_count(tmp_path, name):
    path = tmp_path / name
    path.write_text(HEADER + ROW_1)
    with pytest.raises(TouchstoneError):
        read_touchstone(path)


def test_one_port_data_in_two_port_file(tmp_path):
    path = tmp_path / "case.s2p"
    path.write_text("# Hz S RI R 50\n 1e9 0.1 0.2\n 2e9 0.1 0.3\n")
    with pytest.raises(TouchstoneError, match="columns"):
        read_touchstone(path)
