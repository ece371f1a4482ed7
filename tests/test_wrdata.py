import pytest

from safegain.wrdata import WrdataError, read_wrdata


@pytest.mark.parametrize(
    "token, value",
    [("1.234e+09", 1.234e9), ("-4.696756e-03", -4.696756e-3), ("2400", 2400.0), ("+.5", 0.5), ("7.", 7.0)],
)
def test_plain_numbers(tmp_path, token, value):
    path = tmp_path / "data.txt"
    path.write_text(f" 1.0e9 {token}\n 2.0e9 -1.0\n")
    scale, values = read_wrdata(path)
    assert scale.tolist() == [1e9, 2e9]
    assert values.tolist() == [value, -1.0]


@pytest.mark.parametrize("token", ["1_5", "nan", "-inf", "Infinity", "1e+0_9"])
def test_other_tokens_are_refused(tmp_path, token):
    path = tmp_path / "data.txt"
    path.write_text(f" 1.0e9 2.0\n 2.0e9 {token}\n")
    with pytest.raises(WrdataError, match="not a number"):
        read_wrdata(path)


@pytest.mark.parametrize("first", ["1_5 2.0", "nan 2.0"])
def test_garbled_first_row_is_no_header(tmp_path, first):
    path = tmp_path / "data.txt"
    path.write_text(f" {first}\n 2.0e9 3.0\n 3.0e9 4.0\n")
    with pytest.raises(WrdataError, match="not a number"):
        read_wrdata(path)
