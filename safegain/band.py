import math
from pathlib import Path

from safegain.wrdata import parse_number

HARNESS = Path(__file__).resolve().parents[1] / "benches" / "harness.spice"
NAMES = ("band_start_hz", "band_stop_hz", "channels")


def read_band(path=HARNESS):
    """Band edges in Hz and channel count from the .param lines of the testbench harness."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens or tokens[0].lower() != ".param":
            continue
        for token in tokens[1:]:
            name, _, text = token.partition("=")
            if name not in NAMES:
                continue
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is given twice")
            try:
                values[name] = parse_number(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a plain number: {text!r}") from None

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no .param {', '.join(missing)}")
    start, stop, channels = (values[name] for name in NAMES)
    if not (math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise ValueError(f"{path}: band from {start:g} to {stop:g} Hz")
    if channels != int(channels) or channels < 2:
        raise ValueError(f"{path}: channels must be a whole number of 2 or more, not {channels:g}")
    return start, stop, int(channels)


BAND_START, BAND_STOP, CHANNELS = read_band()
BAND = (BAND_START, BAND_STOP)
