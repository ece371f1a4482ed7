import math
import re
from pathlib import Path

import numpy as np
import skrf

from safegain.wrdata import numeric_table, parse_number


class TouchstoneError(ValueError):
    pass


FREQUENCY_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
FORMATS = ("RI", "MA", "DB")


def read_touchstone(path, ports=2):
    """Read a Touchstone version 1 file of S-parameters into an skrf Network.

    The text is checked here rather than by skrf, which accepts NaN and
    out-of-order frequencies without complaint.
    """
    path = Path(path)
    if ports != 2:
        raise TouchstoneError(f"only two-port files are supported, not {ports} ports")

    # port count from the name
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if match is None:
        raise TouchstoneError(f"{path}: name does not end in .sNp")
    if int(match.group(1)) != ports:
        raise TouchstoneError(f"{path}: file is for {match.group(1)} ports, {ports} expected")

    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise TouchstoneError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot read ({error})") from error

    options = None
    rows = []
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        if line.startswith("#"):
            if rows:
                raise TouchstoneError(f"{path}:{number}: option line after the data")
            if options is not None:
                raise TouchstoneError(f"{path}:{number}: second option line")
            options = _parse_options(path, number, line)
            continue
        if options is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")
        rows.append((number, line.split()))

    if options is None:
        raise TouchstoneError(f"{path}: no option line")
    if not rows:
        raise TouchstoneError(f"{path}: no data")

    # a last row without its line end may have been cut inside a number
    if rows[-1][0] == len(lines) and not text.endswith(("\n", "\r")):
        raise TouchstoneError(f"{path}:{len(lines)}: last row has no line end (truncated file?)")

    # one full row per frequency for a two-port
    columns = 1 + 2 * ports * ports
    values = numeric_table(path, rows, columns, TouchstoneError, " (truncated file?)")

    frequency = values[:, 0] * options["scale"]
    if frequency[0] < 0:
        raise TouchstoneError(f"{path}: negative frequency")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise TouchstoneError(f"{path}:{number}: frequencies do not increase")

    first = values[:, 1::2]
    second = values[:, 2::2]
    if options["format"] == "RI":
        data = first + 1j * second
    elif options["format"] == "MA":
        data = first * np.exp(1j * np.deg2rad(second))
    else:
        data = 10 ** (first / 20) * np.exp(1j * np.deg2rad(second))

    # version 1 two-port order is S11 S21 S12 S22
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 0]
    s[:, 1, 0] = data[:, 1]
    s[:, 0, 1] = data[:, 2]
    s[:, 1, 1] = data[:, 3]

    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=options["resistance"],
        name=path.stem,
    )
    return network


def _parse_options(path, number, line):
    tokens = line[1:].upper().split()
    options = {"scale": 1e9, "parameter": "S", "format": "MA", "resistance": 50.0}
    seen = set()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            kind = "unit"
            options["scale"] = FREQUENCY_UNITS[token]
        elif token in ("S", "Y", "Z", "H", "G"):
            kind = "parameter"
            options["parameter"] = token
        elif token in FORMATS:
            kind = "format"
            options["format"] = token
        elif token == "R":
            kind = "resistance"
            if index + 1 >= len(tokens):
                raise TouchstoneError(f"{path}:{number}: option line ends after R")
            try:
                resistance = parse_number(tokens[index + 1])
            except ValueError:
                raise TouchstoneError(
                    f"{path}:{number}: bad reference resistance {tokens[index + 1]!r}"
                ) from None
            if not math.isfinite(resistance) or resistance <= 0:
                raise TouchstoneError(f"{path}:{number}: bad reference resistance {resistance}")
            options["resistance"] = resistance
            index += 1
        else:
            raise TouchstoneError(f"{path}:{number}: unknown option {token!r}")
        if kind in seen:
            raise TouchstoneError(f"{path}:{number}: {kind} given twice on the option line")
        seen.add(kind)
        index += 1

    if options["parameter"] != "S":
        raise TouchstoneError(f"{path}:{number}: {options['parameter']}-parameters are not supported")
    return options
