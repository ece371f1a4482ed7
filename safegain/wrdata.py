import math
import re
from pathlib import Path

import numpy as np

# python's float() also takes 1_5, nan, inf and non-ASCII digits
NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


class WrdataError(ValueError):
    pass


def parse_number(text):
    """Value of a plain decimal number such as 2400, -0.5 or 1.234e+09, else ValueError."""
    if NUMBER.fullmatch(text) is None:
        raise ValueError(f"not a number: {text!r}")
    return float(text)


def numeric_table(path, rows, width, error, hint=""):
    """Array of the numbered token rows, each of exactly width finite numbers, else error."""
    values = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise error(f"{path}:{number}: {len(tokens)} columns, {width} expected{hint}")
        for column, token in enumerate(tokens):
            try:
                value = parse_number(token)
            except ValueError:
                raise error(f"{path}:{number}: not a number: {token!r}") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: non-finite value {token!r}")
            values[index, column] = value
    return values


def read_wrdata(path, name=None):
    """Scale and one real vector from a file written by ngspice's wrdata.

    Without a header line (wr_vecnames) the file must hold exactly two
    columns. With one, the vector is picked by name, and name may be left
    out when the file holds a single vector.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise WrdataError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: no data")

    # optional header line, which holds no number, so a garbled first row is not taken for names
    header = None
    if not any(_is_number(token) for token in lines[0][1]):
        header = [token.lower() for token in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise WrdataError(f"{path}: no data")

    width = len(lines[0][1])
    values = numeric_table(path, lines, width, WrdataError)

    # pick the column
    if header is None:
        if width != 2:
            raise WrdataError(f"{path}: {width} columns and no header, 2 expected")
        column = 1
    else:
        if len(header) != width:
            raise WrdataError(f"{path}: header names {len(header)} columns, data has {width}")
        vectors = [index for index in range(1, width) if header[index] != header[0]]
        if name is None:
            if len(vectors) != 1:
                raise WrdataError(f"{path}: {len(vectors)} vectors, name one")
            column = vectors[0]
        else:
            matches = [index for index in vectors if header[index] == name.lower()]
            if len(matches) != 1:
                raise WrdataError(f"{path}: no single column named {name!r}")
            column = matches[0]

    scale = values[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WrdataError(f"{path}: scale column does not increase")
    return scale, values[:, column]


def _is_number(token):
    return NUMBER.fullmatch(token) is not None


def printed_lines(path):
    """Numbered lines of a file that ngspice's print wrote, blank lines left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    return [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]


def read_printed(path, names):
    """Values of the named vectors from lines 'name = value' that ngspice's print wrote.

    Every name must be given exactly once as a finite number, and no other line may appear.
    """
    values = {}
    for number, line in printed_lines(path):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise ValueError(f"{path}:{number}: not one of {', '.join(names)}: {line.strip()!r}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            value = parse_number(text.strip())
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values
