"""Writes the figures table of doc/datasheet.md from the runs of `make figures`."""
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from safegain import sparams
from safegain.touchstone import read_touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "doc" / "datasheet.md"

CORNER_NAMES = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_rc_low")
CORNERS = ",".join(CORNER_NAMES)
MODEL_FIGURES = (
    ("lg_iip3_dbm", "Low-gain IIP3", "dBm"),
    ("hg_gain_db", "High gain at 2.44 GHz", "dB"),
    ("hg_gain_error_db", "High gain, model against transistors", "dB"),
    ("lg_gain_db", "Low gain at 2.44 GHz", "dB"),
    ("hg_nf_db", "High-gain NF at 2.44 GHz, with the 0.8 ohm gate estimate", "dB"),
    ("hg_nf_without_rgate_db", "High-gain NF at 2.44 GHz, without it", "dB"),
    ("hg_nf_error_db", "High-gain NF, model against transistors", "dB"),
    ("lg_a3_top_change", "Change of a3 without the top level", ""),
)
RUNS = {
    "corners": f"signoff sim signoff/safegain.toml sp noise power function pin m1 model --corner {CORNERS} --samples 0",
    "mismatch": "signoff sim signoff/safegain.toml sp power --corner tt --samples 20",
    "core": f"signoff sim signoff/lna_core.toml core --corner {CORNERS} --samples 0",
}

MODEL_SOURCE = "model, from block runs of the extracted core and the schematic cells at each corner"
CIRCUIT_SOURCE = "transistors, lna_core extracted, other cells schematic"


def rows(config):
    """Every [[spec]] of a configuration and the files that it includes, in order."""
    found = []
    text = tomllib.loads((ROOT / config).read_text())
    if "include" in text:
        found += rows(text["include"])
    found += text.get("spec", [])
    return found


def read_values(folder):
    path = ROOT / "build" / "figures" / folder / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: no such file, run make figures first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def gain_step(folder):
    """Least and greatest step between the modes over the band, in dB."""
    networks = [sparams.renormalize(read_touchstone(folder / f"{mode}.s2p")) for mode in ("hg", "lg")]
    frequency = networks[0].f
    step = sparams.voltage_gain_db(networks[0]) - sparams.voltage_gain_db(networks[1])
    return sparams.band_extremes(frequency, step)


def step_table():
    lines = ["| Where | Least step | Greatest step | Unit |", "|---|---|---|---|"]
    for corner in CORNER_NAMES:
        least, greatest = gain_step(ROOT / "build" / "figures" / "corners" / "spec" / "sp" / corner)
        lines.append(f"| {corner} | {least:.2f} | {greatest:.2f} | dB |")
    samples = sorted((ROOT / "build" / "figures" / "mismatch" / "spec" / "sp").glob("tt_sample_*"))
    if not samples:
        raise SystemExit("no mismatch samples of the sp bench")
    steps = np.array([gain_step(folder) for folder in samples])
    lines.append(f"| tt, {len(samples)} mismatch samples | {steps[:, 0].min():.2f} | {steps[:, 1].max():.2f} | dB |")
    return "\n".join(lines)


def model_table():
    printed = {}
    for corner in CORNER_NAMES:
        log = ROOT / "build" / "figures" / "corners" / "spec" / "model" / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"{log}: no such file")
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
        printed[corner] = found
    lines = ["| Figure | " + " | ".join(CORNER_NAMES) + " | Unit |", "|---" * (len(CORNER_NAMES) + 2) + "|"]
    for name, label, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNER_NAMES:
            if name not in printed[corner]:
                raise SystemExit(f"the model bench printed no {name} at {corner}")
            cells.append(number(float(printed[corner][name])))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    if "corners" in spec:
        text += f", {', '.join(spec['corners'])} only"
    return text


def table():
    runs = {name: read_values(name) for name in RUNS}
    lines = [
        "| Figure | Min | Typ | Max | Limit | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    specs = [(spec, "safegain") for spec in rows("signoff/safegain.toml")]
    specs += [(spec, "core") for spec in rows("signoff/lna_core.toml")]
    for spec, config in specs:
        if config == "core":
            run = "core"
        elif "samples" in spec:
            run = "mismatch"
        else:
            run = "corners"
        found = runs[run].get(spec["name"], [])
        if "corners" in spec:
            found = [(where, value) for where, value in found if where.split()[0] in spec["corners"]]
        if not found:
            missing.append(spec["name"])
            continue
        values = [value for _, value in found]
        typical = [value for where, value in found if where.split()[0] == "tt"]
        if run == "mismatch" or not typical:
            typ = ""
        elif len(typical) == 1:
            typ = number(typical[0])
        else:
            typ = f"{number(min(typical))} to {number(max(typical))}"
        if config == "core":
            source = "transistors, lna_core extracted, alone"
        elif spec["figure"].startswith("model."):
            source = MODEL_SOURCE
        else:
            source = CIRCUIT_SOURCE
        if run == "mismatch":
            source += f", {spec['samples']} mismatch samples at tt"
        cells = [
            spec.get("about", spec["name"]),
            number(min(values)),
            typ,
            number(max(values)),
            limit(spec),
            spec.get("unit", ""),
            source,
            run,
        ]
        lines.append("| " + " | ".join(cells) + " |")
    if missing:
        raise SystemExit(f"no values for {', '.join(missing)}")

    lines.append("")
    lines.append("Runs:")
    lines.append("")
    for name, command in RUNS.items():
        lines.append(f"- {name}: `{command}`")
    return "\n".join(lines)


def replace(text, name, body):
    start = f"<!-- {name}, written by doc/figures.py from the runs of make figures -->"
    end = f"<!-- end of the {name} -->"
    if start not in text or end not in text:
        raise SystemExit(f"{DATASHEET} has no markers for the {name}")
    before, rest = text.split(start, 1)
    _, after = rest.split(end, 1)
    return before + start + "\n\n" + body + "\n\n" + end + after


def main():
    text = DATASHEET.read_text()
    text = replace(text, "figures table", table())
    text = replace(text, "step table", step_table())
    text = replace(text, "model table", model_table())
    DATASHEET.write_text(text)


if __name__ == "__main__":
    sys.exit(main())
