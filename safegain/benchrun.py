import re
import subprocess
from pathlib import Path

import numpy as np

from safegain.wrdata import numeric_table


class BenchError(RuntimeError):
    pass


# running ngspice

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def run(folder, name, text):
    """One ngspice run, waited for, so that a bench job is one thread."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"ngspice run {name} failed: {detail}; see {folder / (name + '.log')}")
    return text


# reading results

def read_columns(path, vectors):
    """Complex or real vectors of a wrdata file, each written as scale and value columns."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such file")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not rows:
        raise BenchError(f"{path}: no data")
    width = len(rows[0][1])
    values = numeric_table(path, rows, width, BenchError)
    if width == 3 * vectors:
        scale = values[:, 0]
        data = np.stack([values[:, 3 * k + 1] + 1j * values[:, 3 * k + 2] for k in range(vectors)], axis=1)
    elif width == 2 * vectors:
        scale = values[:, 0]
        data = np.stack([values[:, 2 * k + 1] for k in range(vectors)], axis=1)
    else:
        raise BenchError(f"{path}: {width} columns for {vectors} vectors")
    return scale, data
