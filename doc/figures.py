"""Writes the figures tables of doc/datasheet.md and the results table of README.md from the runs of `make figures`."""
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from safegain import model, sparams
from safegain.noise import BOLTZMANN, ZERO_CELSIUS
from safegain.touchstone import read_touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "figures"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
LIMITS = "signoff/safegain.limits.toml"

CORNER_NAMES = ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_rc_low")
CORNERS = ",".join(CORNER_NAMES)

# figures printed by the model bench, in the order of the datasheet's model table
MODEL_FIGURES = (
    ("lg_iip3_dbm", "Low-gain IIP3", "dBm"),
    ("lg_iip3_tran_dbm", "Low-gain IIP3 from the tones alone", "dBm"),
    ("a3_top_change", "Change of a3 without the top level", ""),
    ("lg_a1_error_db", "Low-gain gain, model against the tones' linear term", "dB"),
    ("hg_gain_db", "High gain at 2.44 GHz", "dB"),
    ("hg_gain_error_db", "High gain, model against transistors", "dB"),
    ("hg_band_error_db", "High gain, model against transistors, worst over 2.3 to 2.6 GHz", "dB"),
    ("hg_span_error_db", "High gain, model against transistors, worst over 0.1 to 10 GHz", "dB"),
    ("hg_span_error_ghz", "Where that worst high-gain difference lies", "GHz"),
    ("lg_gain_db", "Low gain at 2.44 GHz", "dB"),
    ("lg_gain_error_db", "Low gain, model against transistors", "dB"),
    ("lg_band_error_db", "Low gain, model against transistors, worst over 2.3 to 2.6 GHz", "dB"),
    ("lg_span_error_db", "Low gain, model against transistors, worst over 0.1 to 10 GHz", "dB"),
    ("lg_span_error_ghz", "Where that worst low-gain difference lies", "GHz"),
    ("hg_nf_db", "High-gain NF at 2.44 GHz, with the 0.8 ohm gate estimate", "dB"),
    ("hg_nf_without_rgate_db", "High-gain NF at 2.44 GHz, without it", "dB"),
    ("hg_nf_error_db", "High-gain NF, model against transistors", "dB"),
    ("hg_drain_peak_ghz", "Peak of the drain node's impedance in high gain", "GHz"),
    ("core_residual", "lna_core admittance data left unexplained by its elements", ""),
    ("buffer_residual", "lna_buffer admittance data left unexplained by its elements", ""),
    ("match_residual", "lna_match admittance data left unexplained by its elements", ""),
    ("decap_residual", "lna_decap admittance data left unexplained by its elements", ""),
)

# shares of the high-gain excess noise at 2.44 GHz, printed by the model bench as hg_noise_NAME
NOISE_SHARES = (
    ("m1", "M1 channel"),
    ("lg", "Lg"),
    ("m2", "M2 through node x"),
    ("buffer", "buffer (MF, MS and the vdd_buf damping)"),
    ("load", "Rq and Ld"),
    ("rgate", "0.8 ohm gate estimate"),
    ("ls", "Ls"),
    ("gate", "Rg, MB and M1's induced gate noise"),
    ("mixer", "mixer's 500 ohm"),
    ("cascode_gates", "R2, R3 and the mode inverters"),
    ("supply", "Rdd, Rdump and Cv's damped arm"),
)

# corners of the element table
ELEMENT_CORNERS = ("tt", "ss_hot")
COMMANDS = {
    "corners": f"signoff sim signoff/safegain.toml sp noise power function pin m1 model model_fit vdd_core feed"
    f" --corner {CORNERS} --samples 0",
    "mismatch": "signoff sim signoff/safegain.toml sp power --corner tt --samples 20",
    "core": f"signoff sim signoff/lna_core.toml core --corner {CORNERS} --samples 0",
}

# signoff writes this line into a run's cells.spice for a cell simulated from its layout
EXTRACTED = re.compile(r"^\* (lna_\w+), extracted", re.MULTILINE)

# leaf cells of the whole circuit, in the order the sources name them
LEAF_CELLS = ("lna_match", "lna_core", "lna_decap", "lna_buffer")


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cell_states(extracted):
    """Long and short wording of which leaf cells a run simulated from their layouts."""
    cells = [cell for cell in LEAF_CELLS if cell in extracted]
    if len(cells) == len(LEAF_CELLS):
        return "every cell extracted", "every cell extracted"
    if cells:
        return f"{listing(cells)} extracted, other cells schematic", f"{listing(cells)} extracted"
    return "every cell schematic", "every cell schematic"


def extracted_cells(folder, paths):
    """The cells that the runs of one bench, named by their cells.spice, simulated from their layouts."""
    found = {frozenset(EXTRACTED.findall(path.read_text())) for path in paths}
    if len(found) > 1:
        raise SystemExit(f"{folder}: cells are extracted in some runs and not in others")
    return found.pop()


def describe(kind, extracted):
    """Long and short source of a figure by its kind and the cells simulated from their layouts."""
    if kind == "core":
        state = "extracted" if "lna_core" in extracted else "schematic"
        return f"transistors, lna_core {state}, alone", f"transistors, lna_core {state}"
    long_state, short_state = cell_states(extracted)
    if kind == "model":
        return f"model, from block runs at each corner, {long_state}", f"model, {short_state}"
    return f"transistors, {long_state}", f"transistors, {short_state}"


def rows(config):
    """Every [[spec]] of a configuration and the files that it includes, in order."""
    found = []
    text = tomllib.loads((ROOT / config).read_text())
    if "include" in text:
        found += rows(text["include"])
    found += text.get("spec", [])
    return found


def read_values(runs, run):
    path = runs / run / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: no such file, run make figures first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise SystemExit(f"{path}: no row, where and value columns")
        for record in reader:
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


class Runs:
    """The values and netlists of the runs of make figures."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.values = {run: read_values(self.folder, run) for run in COMMANDS}
        self.netlists = {}

    def extracted(self, run, bench):
        """The cells that every run of a bench simulated from their layouts."""
        if (run, bench) not in self.netlists:
            folder = self.folder / run / "spec" / bench
            files = sorted(folder.glob("*/cells.spice"))
            if not files:
                raise SystemExit(f"{folder}: no cells.spice, run make figures first")
            self.netlists[run, bench] = extracted_cells(folder, files)
        return self.netlists[run, bench]

    def measured(self, spec, config):
        """Run name and (where, value) pairs of a row, kept to the row's own corners."""
        if config == "core":
            run = "core"
        elif "samples" in spec:
            run = "mismatch"
        else:
            run = "corners"
        found = self.values[run].get(spec["name"], [])
        if "corners" in spec:
            found = [(where, value) for where, value in found if where.split()[0] in spec["corners"]]
        return run, found

    def source(self, spec, config, run, short=False):
        bench = spec["figure"].split(".")[0]
        if config == "core":
            kind = "core"
        elif bench in ("model", "model_fit"):
            kind = "model"
        else:
            kind = "circuit"
        return describe(kind, self.extracted(run, bench))[short]


def gain_step(folder):
    """Least and greatest step between the modes over the band, in dB."""
    networks = [sparams.renormalize(read_touchstone(folder / f"{mode}.s2p")) for mode in ("hg", "lg")]
    frequency = networks[0].f
    step = sparams.voltage_gain_db(networks[0]) - sparams.voltage_gain_db(networks[1])
    return sparams.band_extremes(frequency, step)


def step_table(runs):
    lines = ["| Where | Least step | Greatest step | Unit |", "|---|---|---|---|"]
    for corner in CORNER_NAMES:
        least, greatest = gain_step(runs / "corners" / "spec" / "sp" / corner)
        lines.append(f"| {corner} | {least:.2f} | {greatest:.2f} | dB |")
    samples = sorted((runs / "mismatch" / "spec" / "sp").glob("tt_sample_*"))
    if not samples:
        raise SystemExit("no mismatch samples of the sp bench")
    steps = np.array([gain_step(folder) for folder in samples])
    lines.append(f"| tt, {len(samples)} mismatch samples | {steps[:, 0].min():.2f} | {steps[:, 1].max():.2f} | dB |")
    return "\n".join(lines)


def model_table(printed):
    lines = ["| Figure | " + " | ".join(CORNER_NAMES) + " | Unit |", "|---" * (len(CORNER_NAMES) + 2) + "|"]
    for name, label, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNER_NAMES:
            if name not in printed[corner]:
                raise SystemExit(f"the model bench printed no {name} at {corner}")
            cells.append(number(float(printed[corner][name])))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


def corner_temperature(name):
    """Temperature of a corner of the locked limits, in C."""
    for corner in tomllib.loads((ROOT / LIMITS).read_text()).get("corner", []):
        if corner["name"] == name:
            return float(corner["temp"])
    raise SystemExit(f"{LIMITS} has no corner {name}")


def model_printed(runs, corner):
    log = runs / "corners" / "spec" / "model" / corner / "command.log"
    if not log.exists():
        raise SystemExit(f"{log}: no such file")
    return dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))


def noise_table(printed):
    lines = ["| Source | " + " | ".join(CORNER_NAMES) + " |", "|---" * (len(CORNER_NAMES) + 1) + "|"]
    for name, label in NOISE_SHARES:
        cells = []
        for corner in CORNER_NAMES:
            key = f"hg_noise_{name}"
            if key not in printed[corner]:
                raise SystemExit(f"the model bench printed no {key} at {corner}")
            cells.append(f"{100 * float(printed[corner][key]):.1f} %")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def read_elements(path):
    if not path.exists():
        raise SystemExit(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) == 4:
            values[tuple(words[:3])] = float(words[3])
        elif len(words) == 5:
            values[tuple(words[:3])] = complex(float(words[3]), float(words[4]))
        else:
            raise SystemExit(f"{path}: cannot read {line!r}")
    return values


ELEMENT_UNITS = {"C": ("fF", 1e15), "cm": ("fF", 1e15), "G": ("mS", 1e3), "gm": ("mS", 1e3)}


# wiring couplings below this size are left out of the element table, not out of the model
WIRING_SHOWN = 2e-15


def element_table(runs):
    """Fitted element values of both modes at the element corners, blank where a mode has no such element."""
    found = {corner: read_elements(runs / "corners" / "spec" / "model" / corner / "model_elements.txt")
             for corner in ELEMENT_CORNERS}
    columns = [(corner, mode) for corner in ELEMENT_CORNERS for mode in ("hg", "lg")]
    cells = (
        ("lna_match", {"hg": model.MATCH, "lg": model.MATCH}),
        ("lna_core", model.CORES),
        ("lna_buffer", {"hg": model.BUFFER, "lg": model.BUFFER}),
        ("lna_decap", {"hg": model.DECAP, "lg": model.DECAP}),
    )

    def value(corner, mode, cell, name):
        key = (mode, cell, name)
        if key not in found[corner]:
            raise SystemExit(f"no {cell} {name} in {mode} at {corner}")
        return found[corner][key]

    def row(cell, topologies, name, about, scale):
        entries = []
        for corner, mode in columns:
            present = name in {element.name for element in topologies[mode].elements} | {
                f"noise_{source.name}" for source in topologies[mode].noise}
            entries.append(number(scale * value(corner, mode, cell, name).real) if present else "")
        return f"| {cell} | {about[0]} | {about[1]} | " + " | ".join(entries) + f" | {about[2]} |"

    header = "| Cell | Element | What | " + " | ".join(f"{corner} {mode}" for corner, mode in columns) + " | Unit |"
    lines = [header, "|---" * (len(columns) + 4) + "|"]
    for cell, topologies in cells:
        elements = {}
        sources = {}
        for mode in ("hg", "lg"):
            elements.update({element.name: element for element in topologies[mode].elements})
            sources.update({source.name: source for source in topologies[mode].noise})
        for element in elements.values():
            if element.name.startswith("w_") and all(
                abs(value(corner, mode, cell, element.name)) < WIRING_SHOWN for corner, mode in columns
                if element in topologies[mode].elements
            ):
                continue
            unit, scale = ELEMENT_UNITS[element.kind]
            sizes = [abs(value(corner, mode, cell, element.name)) for corner, mode in columns
                     if element in topologies[mode].elements]
            if element.kind == "C" and max(sizes) > 1e-12:
                unit, scale = "pF", 1e12
            lines.append(row(cell, topologies, element.name, (element.name, element.about, unit), scale))
        for source in sources.values():
            lines.append(row(cell, topologies, f"noise_{source.name}",
                             (f"noise {source.name}", f"{source.about}, noise current density", "pA^2/Hz"), 1e24))

    # drain-noise factors, the channel density over 4kT gm
    for device in ("m1", "m2"):
        entries = []
        for corner, mode in columns:
            kelvin = corner_temperature(corner) + ZERO_CELSIUS
            density = value(corner, mode, "lna_core", f"noise_{device}").real
            transconductance = value(corner, mode, "lna_core", f"{device}_gm")
            entries.append(number(density / (4 * BOLTZMANN * kelvin * transconductance)))
        lines.append(f"| lna_core | {device}_gamma | {device.upper()} drain-noise factor, density over 4kT gm | "
                     + " | ".join(entries) + " |  |")
    lines.append(f"\nWiring couplings under {WIRING_SHOWN * 1e15:g} fF in every column are left out of this table.")
    return "\n".join(lines)


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    # three significant figures, and a power of ten below 1e-3, where four decimals would read 0.0000
    if abs(value) < 1e-3:
        return f"{value:.2e}"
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


def margin(spec, value):
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides, default=0)


def run_list(names):
    return "\n".join(f"- {name}: `{COMMANDS[name]}`" for name in names)


def figures_table(runs):
    lines = [
        "| Figure | Min | Typ | Max | Limit | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    missing = []
    specs = [(spec, "safegain") for spec in rows("signoff/safegain.toml")]
    specs += [(spec, "core") for spec in rows("signoff/lna_core.toml")]
    for spec, config in specs:
        run, found = runs.measured(spec, config)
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
        source = runs.source(spec, config, run)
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
    return "\n".join(lines) + "\n\nRuns:\n\n" + run_list(COMMANDS)


def results_table(runs):
    """The specification's rows with the worst value of each, for the README."""
    lines = ["| Figure | Limit | Worst | Where | Unit | Source | Run |", "|---|---|---|---|---|---|---|"]
    missing = []
    used = []
    for spec in rows(LIMITS):
        run, found = runs.measured(spec, "safegain")
        if not found:
            missing.append(spec["name"])
            continue
        where, value = min(found, key=lambda pair: margin(spec, pair[1]))
        cells = [
            spec.get("about", spec["name"]),
            limit(spec),
            number(value),
            where,
            spec.get("unit", ""),
            runs.source(spec, "safegain", run, short=True),
            run,
        ]
        lines.append("| " + " | ".join(cells) + " |")
        used.append(run)
    if missing:
        raise SystemExit(f"no values for {', '.join(missing)}")
    return "\n".join(lines) + "\n\nRuns:\n\n" + run_list(dict.fromkeys(used))


def replace(path, text, name, body):
    start = f"<!-- {name}, written by doc/figures.py from the runs of make figures -->"
    end = f"<!-- end of the {name} -->"
    if text.count(start) != 1 or text.count(end) != 1:
        raise SystemExit(f"{path} needs exactly one pair of markers for the {name}")
    before, rest = text.split(start, 1)
    _, after = rest.split(end, 1)
    return before + start + "\n\n" + body + "\n\n" + end + after


def main(runs=RUNS, datasheet=DATASHEET, readme=README):
    measured = Runs(runs)
    printed = {corner: model_printed(measured.folder, corner) for corner in CORNER_NAMES}
    tables = {
        "figures table": figures_table(measured),
        "step table": step_table(measured.folder),
        "model table": model_table(printed),
        "noise table": noise_table(printed),
        "element table": element_table(measured.folder),
    }
    results = results_table(measured)

    # every table is made before either file is written, so a failed run leaves both as they were
    text = datasheet.read_text()
    for name, body in tables.items():
        text = replace(datasheet, text, name, body)
    readme_text = replace(readme, readme.read_text(), "results table", results)
    datasheet.write_text(text)
    readme.write_text(readme_text)


if __name__ == "__main__":
    sys.exit(main())
