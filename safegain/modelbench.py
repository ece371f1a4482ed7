import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safegain import iip3, model, noise
from safegain.benchrun import BenchError, read_columns, run
from safegain.modeldecks import (
    CENTRE, LEVELS_DBM, MODES, PROBES, ROOT, ROTATION_INDUCTANCE, SPICEINIT, Setting, cells, circuit_deck,
    passive_cells, port_deck, tone_deck, tone_name,
)
from safegain.report import figure_lines
from safegain.tones import lg_intercept


def setting_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    setting = Setting(
        Path(os.environ["SIGNOFF_DIR"]),
        Path(os.environ["SIGNOFF_HEADER"]),
        Path(os.environ["SIGNOFF_NETLIST"]),
        float(os.environ["SIGNOFF_VDD"]),
        float(os.environ["SIGNOFF_TEMP"]),
        os.environ["SIGNOFF_CORNER"],
    )
    for path in (setting.folder, setting.header, setting.netlist):
        if not path.exists():
            raise BenchError(f"{path}: no such file or folder")
    return setting


def simulate(setting, levels=LEVELS_DBM):
    folder = setting.folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    for old in folder.glob("*.txt"):
        old.unlink()

    points = read_operating_points(run(folder, "circuit", circuit_deck(setting)))
    for mode in MODES:
        for cell in cells(points[mode], mode, setting.vdd):
            run(folder, cell.name, port_deck(f"{cell.instance.split()[-1]} ports, {mode}", setting, cell))
    for cell in passive_cells(setting.vdd):
        run(folder, cell.name, port_deck(f"{cell.instance.split()[-1]} ports", setting, cell))
    for level in levels:
        run(folder, tone_name(level), tone_deck(setting, level))


# reading results

def read_operating_points(log):
    points = {mode: {} for mode in MODES}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "op" and words[1] in points:
            try:
                points[words[1]][words[2]] = float(words[3])
            except ValueError:
                raise BenchError(f"operating point not a number: {line.strip()}") from None
    for mode, values in points.items():
        missing = set(PROBES) - set(values)
        if missing:
            raise BenchError(f"no operating point of {', '.join(sorted(missing))} in {mode}")
    return points


def same_frequencies(scale, frequency, path, against):
    if len(scale) != len(frequency) or not np.allclose(scale, frequency):
        raise BenchError(f"{path}: frequencies differ from {against}")


def read_admittance(folder, prefix, count, suffix):
    frequency = None
    admittance = None
    for index in range(1, count + 1):
        name = f"{prefix}_y{index}{suffix}.txt"
        scale, currents = read_columns(folder / name, count)
        if admittance is None:
            frequency = scale
            admittance = np.zeros((len(scale), count, count), dtype=complex)
        else:
            same_frequencies(scale, frequency, name, f"{prefix}_y1{suffix}.txt")
        # the sources read the current leaving the cell
        admittance[:, :, index - 1] = -currents
    return frequency, admittance


@dataclass
class PortData:
    """Admittances over the band and the span together, and noise correlations over the band."""

    frequency: np.ndarray
    admittance: np.ndarray
    noise_frequency: np.ndarray
    correlation: np.ndarray = None


def read_ports(folder, prefix, count, with_noise):
    band, band_admittance = read_admittance(folder, prefix, count, "")
    span, span_admittance = read_admittance(folder, prefix, count, "_span")
    frequency = np.concatenate([band, span])
    order = np.argsort(frequency)
    data = PortData(frequency[order], np.concatenate([band_admittance, span_admittance])[order], band)
    if not with_noise:
        return data

    def density(name):
        scale, values = read_columns(folder / f"{prefix}_{name}.txt", 1)
        same_frequencies(scale, band, f"{prefix}_{name}.txt", "the ac runs")
        return np.abs(values[:, 0]) ** 2

    rotation = 2 * np.pi * band * ROTATION_INDUCTANCE
    correlation = np.zeros((len(band), count, count), dtype=complex)
    autos = [density(f"n{index}") for index in range(1, count + 1)]
    for index in range(count):
        correlation[:, index, index] = autos[index]
    for first in range(count):
        for second in range(first + 1, count):
            tag = f"{first + 1}_{second + 1}"
            real = (density(f"s{tag}") - autos[first] - autos[second]) / 2
            imaginary = (density(f"t{tag}") - autos[first] - rotation**2 * autos[second]) / (2 * rotation)
            correlation[:, first, second] = real + 1j * imaginary
            correlation[:, second, first] = real - 1j * imaginary
    data.correlation = correlation
    return data


# cells fitted by their elements

def fit_cells(folder, mode, temperature):
    fitted = {}
    span = None
    for cell, prefix, topology in (("core", f"core_{mode}", model.CORES[mode]),
                                   ("buffer", f"buffer_{mode}", model.BUFFER),
                                   ("match", "match", model.MATCH), ("decap", "decap", model.DECAP)):
        data = read_ports(folder, prefix, len(topology.nodes), bool(topology.noise))
        fitted[cell] = model.fit_cell(
            topology, data.frequency, data.admittance, data.correlation, data.noise_frequency
        )
        covered = (data.frequency.min(), data.frequency.max())
        span = covered if span is None else (max(span[0], covered[0]), min(span[1], covered[1]))
    return model.Fits(temperature, fitted["match"], fitted["core"], fitted["buffer"], fitted["decap"], span)


# figures

def transistor_response(folder, mode):
    frequency, data = read_columns(folder / f"circuit_{mode}.txt", 2)
    return frequency, data[:, 0] / 0.5, data[:, 1] / 0.5


CONTRIBUTIONS = ("m1", "lg", "gate", "rgate", "m2", "load", "ls", "buffer", "mixer", "cascode_gates", "supply")

# a grid fine enough to place the drain tank's peak within 5 MHz
TANK_GRID = np.linspace(1.5e9, 4e9, 501)


def gain_error_db(fits, top, folder, name):
    """Worst gain difference between the model and the transistors over one circuit run, and where."""
    frequency, data = read_columns(folder / name, 1)
    response = model.respond(fits, top, frequency)
    error = np.abs(response.gain_db - 20 * np.log10(np.abs(data[:, 0] / 0.5)))
    worst = int(np.argmax(error))
    return float(error[worst]), float(frequency[worst])


def figures(folder, temperature, levels=LEVELS_DBM):
    """Figures of the fitted model against the transistors, and of the tones when levels are given."""
    top = model.DESIGN
    results = {}
    report = []
    curves = {}
    fits = {}
    centre_gain = {}

    changes, missing = model.top_level_changes(ROOT / "spice" / "safegain.spice", top)
    for name, change in changes.items():
        results[f"top_{name}_change"] = change
    if missing:
        report.append(f"the netlist's top level has no {', '.join(missing)}")

    for mode in MODES:
        fits[mode] = fit_cells(folder, mode, temperature)
        frequency, transistors, _ = transistor_response(folder, mode)
        response = model.respond(fits[mode], top, frequency)
        centre = model.at_frequency(response, CENTRE)
        centre_gain[mode] = response.gain[centre]
        transistors_db = 20 * np.log10(np.abs(transistors))
        results[f"{mode}_gain_error_db"] = abs(response.gain_db[centre] - transistors_db[centre])
        results[f"{mode}_gain_db"] = response.gain_db[centre]
        results[f"{mode}_band_error_db"] = float(np.max(np.abs(response.gain_db - transistors_db)))
        error, where = gain_error_db(fits[mode], top, folder, f"circuit_{mode}_span.txt")
        results[f"{mode}_span_error_db"] = error
        results[f"{mode}_span_error_ghz"] = where / 1e9
        curves["frequency_hz"] = frequency
        curves[f"{mode}_gain_model_db"] = response.gain_db
        curves[f"{mode}_gain_transistors_db"] = transistors_db
        curves[f"{mode}_nf_model_db"] = response.nf_db
        if mode == "hg":
            scale, inoise = read_columns(folder / "circuit_hg_noise.txt", 1)
            same_frequencies(scale, frequency, "circuit_hg_noise.txt", "the ac runs")
            measured = noise.noise_figure_db(np.abs(inoise[:, 0]), temperature)
            results["hg_nf_db"] = response.nf_db[centre]
            results["hg_nf_error_db"] = abs(response.nf_db[centre] - measured[centre])
            curves["hg_nf_transistors_db"] = measured
            bare = model.respond(fits[mode], model.without_gate_resistance(top), frequency)
            results["hg_nf_without_rgate_db"] = bare.nf_db[centre]
            curves["hg_nf_without_rgate_db"] = bare.nf_db
            excess = response.noise_factor[centre] - 1
            unlisted = set(response.shares) - set(CONTRIBUTIONS)
            if unlisted:
                raise BenchError(f"noise sources outside the contributions: {', '.join(sorted(unlisted))}")
            for name in CONTRIBUTIONS:
                share = response.shares.get(name, np.zeros_like(frequency))[centre]
                results[f"hg_noise_{name}"] = share / excess
            tank = model.respond(fits[mode], top, TANK_GRID)
            results["hg_drain_peak_ghz"] = TANK_GRID[int(np.argmax(np.abs(tank.drain_impedance)))] / 1e9
        else:
            results["lg_nf_db"] = response.nf_db[centre]

        for cell in (fits[mode].core, fits[mode].buffer):
            report.append(f"{mode} {cell.topology.name} fit: admittance residual {cell.residual:.2e},"
                          f" noise residual {cell.noise_residual:.2e}")

    for name in ("core", "buffer", "match", "decap"):
        results[f"{name}_residual"] = max(getattr(fitted, name).residual for fitted in fits.values())

    distortion = None
    if levels:
        results["lg_iip3_dbm"], distortion = lg_intercept(folder, centre_gain["lg"], levels)
        results["lg_iip3_tran_dbm"] = iip3.iip3_dbm(distortion.fit)
        results["a3_top_change"] = distortion.check.change
        results["lg_a1_error_db"] = abs(20 * np.log10(abs(centre_gain["lg"]) / abs(distortion.fit.a1)))
        report.append(
            f"lg cubic fit over {', '.join(f'{level:g}' for level in distortion.levels_dbm)} dBm:"
            f" a1 {distortion.fit.a1:.6g}, a3 {distortion.fit.a3:.6g},"
            f" a3 without the top level moves {distortion.check.change * 100:.1f} %"
        )
        for name, fit in distortion.nodes.items():
            ratio = fit.a3 / fit.a1
            report.append(f"lg relative cubic term at {name}: {abs(ratio):.4g} /V^2 at {np.degrees(np.angle(ratio)):.1f} deg")
    return results, report, curves, distortion, fits


FIT_FIGURES = (
    "hg_gain_error_db", "lg_gain_error_db", "hg_band_error_db", "lg_band_error_db",
    "hg_span_error_db", "hg_span_error_ghz", "lg_span_error_db", "lg_span_error_ghz", "hg_gain_db", "lg_gain_db",
    "hg_nf_db", "hg_nf_error_db", "hg_nf_without_rgate_db", "lg_nf_db", "hg_drain_peak_ghz",
    "core_residual", "buffer_residual", "match_residual", "decap_residual",
) + tuple(f"hg_noise_{name}" for name in CONTRIBUTIONS)
TONE_FIGURES = ("lg_iip3_dbm", "lg_iip3_tran_dbm", "a3_top_change", "lg_a1_error_db")


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def write_elements(path, fits):
    lines = ["mode cell element value"]
    for mode, fitted in fits.items():
        for cell in (fitted.match, fitted.core, fitted.buffer, fitted.decap):
            for name, value in cell.values.items():
                lines.append(f"{mode} {cell.topology.name} {name} {value:.6e}")
            for name, value in cell.noise.items():
                value = complex(value)
                lines.append(f"{mode} {cell.topology.name} noise_{name} {value.real:.6e} {value.imag:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safegain.modelbench")
    parser.add_argument("--reduce-only", action="store_true", help="reduce the runs already in SIGNOFF_DIR")
    parser.add_argument("--no-tones", action="store_true", help="fit and compare the model without the tones")
    arguments = parser.parse_args(argv)
    levels = () if arguments.no_tones else LEVELS_DBM
    try:
        setting = setting_from_environment()
        if not arguments.reduce_only:
            simulate(setting, levels)
        results, report, curves, distortion, fits = figures(setting.folder, setting.temperature, levels)
        names = FIT_FIGURES + (TONE_FIGURES if levels else ())
        names += tuple(sorted(name for name in results if name.startswith("top_")))
        lines = figure_lines([(name, results[name]) for name in names], ".6g")
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (setting.folder / "model.txt").write_text("\n".join(report) + "\n")
    write_table(setting.folder / "model_curves.txt", curves)
    write_elements(setting.folder / "model_elements.txt", fits)
    if distortion is not None:
        write_table(
            setting.folder / "model_tones.txt",
            {
                "level_dbm": distortion.levels_dbm,
                "phasor_real": distortion.phasors.real,
                "phasor_imag": distortion.phasors.imag,
            },
        )
    for line in report:
        print(f"* {line}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
