import csv
import importlib.util
from pathlib import Path

import pytest

from safegain import model

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

# offsets from the limit at each corner, least at ff_cold
OFFSETS = dict(zip(figures.CORNER_NAMES, (3.0, 1.0, 4.0, 0.5, 2.0)))
SAMPLES = {"tt sample 1": 2.0, "tt sample 2": 0.5, "tt sample 3": 1.0}
EXTRACTED = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* lna_core\n.subckt lna_core a b\n.ends\n"


def value(row, offset):
    # two-sided rows sit about the middle of their window, so the worst is the largest offset
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2 + (offset - 2) * 0.5
    if "min" in row:
        return row["min"] + offset
    if "max" in row:
        return row["max"] - offset
    return offset


def write_values(folder, specs, places):
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "values.csv").open("w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for row in specs:
            for where, offset in places.items():
                table.writerow([row["name"], where, f"{value(row, offset):.6g}", row.get("unit", ""), "schematic"])


def write_cells(folder, specs, places, text=EXTRACTED):
    for bench in {row["figure"].split(".")[0] for row in specs}:
        for where in places:
            run = folder / bench / where.replace(" ", "_")
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text(text.format(bench=bench))


def write_modes(write_s2p, folder):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = [2.40e9, 2.405e9, 2.44e9, 2.48e9, 2.49e9]
    for mode, s21 in (("hg", 10.0), ("lg", 0.5)):
        write_s2p(folder / f"{mode}.s2p", frequency, [[[0.1, 0], [s21, 0.1]]] * len(frequency), (50.0, 500.0))


def write_elements(path):
    lines = ["mode cell element value"]
    for mode in ("hg", "lg"):
        for topology in (model.MATCH, model.CORES[mode], model.BUFFER, model.DECAP):
            lines += [f"{mode} {topology.name} {element.name} 1e-3" for element in topology.elements]
            lines += [f"{mode} {topology.name} noise_{source.name} 1e-22 0" for source in topology.noise]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def tree(tmp_path, write_s2p):
    runs = tmp_path / "figures"
    chip = figures.rows("signoff/safegain.toml")
    plain = [row for row in chip if "samples" not in row]
    mismatch = [row for row in chip if "samples" in row]
    core = figures.rows("signoff/lna_core.toml")

    for name, specs, places in (("corners", plain, OFFSETS), ("mismatch", mismatch, SAMPLES), ("core", core, OFFSETS)):
        write_values(runs / name / "spec", specs, places)
        write_cells(runs / name / "spec", specs, places)
    for corner in figures.CORNER_NAMES:
        write_modes(write_s2p, runs / "corners" / "spec" / "sp" / corner)
        printed = [f"{name} = {index + 0.5}" for index, (name, _, _) in enumerate(figures.MODEL_FIGURES)]
        printed += [f"hg_noise_{name} = 0.1" for name, _ in figures.NOISE_SHARES]
        model_folder = runs / "corners" / "spec" / "model" / corner
        (model_folder / "command.log").write_text("\n".join(printed) + "\n")
        write_elements(model_folder / "model_elements.txt")
    for where in SAMPLES:
        write_modes(write_s2p, runs / "mismatch" / "spec" / "sp" / where.replace(" ", "_"))

    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("".join(
        f"<!-- {name}, written by doc/figures.py from the runs of make figures -->\nstale\n<!-- end of the {name} -->\n"
        for name in ("figures table", "step table", "model table", "noise table", "element table")
    ))
    readme = tmp_path / "README.md"
    readme.write_text(
        "## Results\n\n<!-- results table, written by doc/figures.py from the runs of make figures -->\n"
        "stale\n<!-- end of the results table -->\n\n## Use\n"
    )
    return runs, datasheet, readme


def readme_rows(readme):
    lines = [line for line in readme.read_text().splitlines() if line.startswith("| ") and "---" not in line]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[1:]]


def row_of(rows, name):
    about = next(row["about"] for row in figures.rows(figures.LIMITS) if row["name"] == name)
    return next(row for row in rows if row["Figure"] == about)


def test_results_table_holds_every_row_of_the_specification(tree):
    runs, datasheet, readme = tree
    figures.main(runs, datasheet, readme)

    rows = readme_rows(readme)
    assert len(rows) == len(figures.rows(figures.LIMITS))
    text = readme.read_text()
    assert text.startswith("## Results\n\n<!-- results table")
    assert text.endswith("<!-- end of the results table -->\n\n## Use\n")
    assert "stale" not in text
    assert f"- corners: `{figures.COMMANDS['corners']}`" in text
    assert f"- mismatch: `{figures.COMMANDS['mismatch']}`" in text
    assert "- core:" not in text
    assert "stale" not in datasheet.read_text()


def test_worst_value_and_where(tree):
    runs, datasheet, readme = tree
    figures.main(runs, datasheet, readme)
    rows = readme_rows(readme)

    gain = row_of(rows, "hg_gain")
    assert (gain["Worst"], gain["Where"], gain["Limit"]) == ("12.5", "ff_cold", "at least 12")
    assert gain["Source"] == "transistors, lna_core extracted"

    # the offset of 4 at ss_hot brings the two-sided window's value closest to its upper limit
    window = row_of(rows, "lg_gain")
    assert (window["Worst"], window["Where"]) == ("-4.00", "ss_hot")

    typical = row_of(rows, "hg_nf_typical")
    assert (typical["Worst"], typical["Where"]) == ("0.500", "tt")
    assert typical["Limit"] == "at most 3.5 (stretch), tt only"

    sample = row_of(rows, "core_current_mismatch")
    assert (sample["Worst"], sample["Where"], sample["Run"]) == ("2.50", "tt sample 2", "mismatch")

    model = row_of(rows, "lg_iip3")
    assert model["Source"] == "model, lna_core extracted"


def test_source_follows_the_netlist_of_the_run(tree):
    runs, datasheet, readme = tree
    for path in (runs / "corners" / "spec" / "sp").glob("*/cells.spice"):
        path.write_text(SCHEMATIC.format(bench="sp"))
    figures.main(runs, datasheet, readme)
    rows = readme_rows(readme)
    assert row_of(rows, "hg_gain")["Source"] == "transistors, every cell schematic"
    assert row_of(rows, "hg_nf")["Source"] == "transistors, lna_core extracted"


def test_source_names_every_extracted_cell(tree):
    runs, datasheet, readme = tree
    every = "* The cells of bench {bench}\n" + "".join(
        f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n"
        for cell in ("lna_match", "lna_core", "lna_decap", "lna_buffer")
    )
    partial = "* The cells of bench {bench}\n" + "".join(
        f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n" for cell in ("lna_core", "lna_buffer")
    )
    for path in (runs / "corners" / "spec" / "sp").glob("*/cells.spice"):
        path.write_text(every.format(bench="sp"))
    for path in (runs / "corners" / "spec" / "noise").glob("*/cells.spice"):
        path.write_text(partial.format(bench="noise"))
    figures.main(runs, datasheet, readme)
    rows = readme_rows(readme)
    assert row_of(rows, "hg_gain")["Source"] == "transistors, every cell extracted"
    assert row_of(rows, "hg_nf")["Source"] == "transistors, lna_core and lna_buffer extracted"


def test_mixed_netlists_fail(tree):
    runs, datasheet, readme = tree
    (runs / "corners" / "spec" / "sp" / "ss_hot" / "cells.spice").write_text(SCHEMATIC.format(bench="sp"))
    with pytest.raises(SystemExit, match="extracted in some runs"):
        figures.main(runs, datasheet, readme)


def test_missing_row_fails_and_writes_nothing(tree):
    runs, datasheet, readme = tree
    path = runs / "corners" / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("hg_gain,")))
    before = readme.read_text(), datasheet.read_text()

    with pytest.raises(SystemExit, match="no values for hg_gain"):
        figures.main(runs, datasheet, readme)
    assert (readme.read_text(), datasheet.read_text()) == before


@pytest.mark.parametrize("run", ["corners", "mismatch", "core"])
def test_missing_run_fails(tree, run):
    runs, datasheet, readme = tree
    (runs / run / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="run make figures first"):
        figures.main(runs, datasheet, readme)


def test_missing_markers_fail(tree):
    runs, datasheet, readme = tree
    readme.write_text("## Results\n\nno table here\n")
    with pytest.raises(SystemExit, match="markers for the results table"):
        figures.main(runs, datasheet, readme)
    assert "stale" in datasheet.read_text()


def test_model_figure_not_printed_fails(tree):
    runs, datasheet, readme = tree
    log = runs / "corners" / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("a3_top_change")))
    with pytest.raises(SystemExit, match="no a3_top_change at ss_cold"):
        figures.main(runs, datasheet, readme)


def test_garbled_element_file_fails(tmp_path):
    path = tmp_path / "model_elements.txt"
    path.write_text("mode cell element value\nhg lna_core cgs\n")
    with pytest.raises(SystemExit, match="cannot read"):
        figures.read_elements(path)
    with pytest.raises(SystemExit, match="no such file"):
        figures.read_elements(tmp_path / "missing.txt")
