"""Draws the datasheet curves from the corners run of `make figures` and the model bench of `make main`."""
import pathlib
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from figures import cell_states, extracted_cells
from safegain import iip3, noise, sparams, tran
from safegain.touchstone import read_touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER_RUNS = ROOT / "build" / "figures" / "corners" / "spec"
MAIN_RUNS = ROOT / "build" / "main" / "spec"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "safegain.limits.toml"
MODES = (("hg", "high gain"), ("lg", "low gain"))
SHOWN_GHZ = (2.3, 2.6)

# columns that the model bench writes
CURVE_COLUMNS = ("frequency_hz", "hg_gain_model_db", "lg_gain_model_db", "hg_nf_model_db", "hg_nf_without_rgate_db")
TONE_COLUMNS = ("level_dbm", "phasor_real", "phasor_imag")


def need(path):
    if not path.exists():
        raise SystemExit(f"{path}: no such file, run make main and make figures first")
    return path


def source(bench, runs, corners):
    """Which leaf cells a bench's runs simulated from their layouts, from the cells.spice that signoff wrote for each."""
    paths = [need(runs / bench / corner / "cells.spice") for corner in corners]
    return cell_states(extracted_cells(runs / bench, paths))[0]


def read_table(path, columns):
    lines = need(path).read_text().splitlines()
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)} (it has {', '.join(names)})")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, names.index(name)] for name in columns}


class Specification:
    """Corners and limits of the locked limits file."""

    def __init__(self, path=LIMITS):
        text = tomllib.loads(path.read_text())
        self.temperatures = {corner["name"]: float(corner["temp"]) for corner in text.get("corner", [])}
        self.corners = tuple(self.temperatures)
        self.rows = {row["name"]: row for row in text.get("spec", [])}

    def bound(self, name, side):
        row = self.rows.get(name)
        if row is None or side not in row:
            raise SystemExit(f"{LIMITS}: no {side} in row {name}")
        return float(row[side])

    def limit_line(self, axis, name, side, labelled=True, vertical=False):
        """The row's bound as a line, dotted for a stretch row, labelled with the corners it holds at."""
        row = self.rows.get(name, {})
        stretch = row.get("stretch", False)
        label = "stretch" if stretch else "limit"
        if "corners" in row:
            label += ", " + ", ".join(row["corners"]) + " only"
        draw = axis.axvline if vertical else axis.axhline
        draw(self.bound(name, side), color="k", linewidth=1.0, linestyle=":" if stretch else "-",
             label=label if labelled else None)


def colours(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def networks(folder):
    return {mode: sparams.renormalize(read_touchstone(need(folder / f"{mode}.s2p"))) for mode, _ in MODES}


def in_view(frequency):
    return (frequency >= SHOWN_GHZ[0] - 1e-9) & (frequency <= SHOWN_GHZ[1] + 1e-9)


def gain_and_match(spec, curves):
    figure, axes = plt.subplots(2, 2, figsize=(9.5, 6.5), sharex=True)
    colour = colours(spec.corners)
    model_ghz = curves["frequency_hz"] / 1e9
    for corner in spec.corners:
        modes = networks(CORNER_RUNS / "sp" / corner)
        for row, (mode, _) in enumerate(MODES):
            frequency = modes[mode].f / 1e9
            shown = in_view(frequency)
            gain = sparams.voltage_gain_db(modes[mode])
            axes[row, 0].plot(frequency[shown], gain[shown], color=colour[corner], label=corner)
            axes[row, 1].plot(frequency[shown], sparams.s11_db(modes[mode])[shown], color=colour[corner], label=corner)
    for row, (mode, _) in enumerate(MODES):
        axes[row, 0].plot(model_ghz, curves[f"{mode}_gain_model_db"], "--", color="k", label="model, tt")

    spec.limit_line(axes[0, 0], "hg_gain", "min")
    spec.limit_line(axes[1, 0], "lg_gain", "min")
    spec.limit_line(axes[1, 0], "lg_gain", "max", labelled=False)
    for row, (mode, _) in enumerate(MODES):
        spec.limit_line(axes[row, 1], f"{mode}_s11", "max")
        spec.limit_line(axes[row, 1], f"{mode}_s11_stretch", "max")

    for row, (_, label) in enumerate(MODES):
        axes[row, 0].set_ylabel(f"gain, {label} (dB)")
        axes[row, 1].set_ylabel(f"S11, {label} (dB)")
    for axis in axes.flat:
        axis.axvspan(*(edge / 1e9 for edge in sparams.BAND), color="0.9")
        axis.grid(True, color="0.8")
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")

    # one legend for the four panels, below them
    entries = {}
    for axis in axes.flat:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            entries.setdefault(label, handle)
    figure.legend(entries.values(), entries.keys(), loc="lower center", ncol=len(entries), fontsize=7, frameon=False)
    figure.suptitle(
        f"sp bench, corners run of make figures, {source('sp', CORNER_RUNS, spec.corners)}\n"
        f"model bench at tt from make main, gain from the available source voltage to rfout",
        fontsize=8,
    )
    finish(figure, "gain_match_corners.png", bottom=0.05)


def stability_and_noise(spec, curves):
    figure, (mu_axis, noise_axis) = plt.subplots(2, 1, figsize=(6.5, 7.2))
    modes = networks(MAIN_RUNS / "sp" / "tt")
    for mode, label in MODES:
        mu_axis.semilogx(modes[mode].f / 1e9, sparams.mu(modes[mode]), label=label)
    spec.limit_line(mu_axis, "hg_stability", "min")
    spec.limit_line(mu_axis, "lg_stability", "min", labelled=False)
    mu_axis.set_xlabel("frequency (GHz)")
    mu_axis.set_ylabel("mu, 50 ohm in, 500 ohm out")
    mu_axis.legend(fontsize=7)
    mu_axis.grid(True, color="0.8")
    mu_axis.set_title(f"sp bench at tt, make main, {source('sp', MAIN_RUNS, ['tt'])}", fontsize=8)

    colour = colours(spec.corners)
    for corner in spec.corners:
        frequency, inoise = noise.read_noise(need(CORNER_RUNS / "noise" / corner / "noise.txt"))
        figure_db = noise.channel_noise_figure_db(frequency, inoise, spec.temperatures[corner])
        noise_axis.plot(noise.channel_centres() / 1e9, figure_db, "o-", markersize=3, color=colour[corner], label=corner)
    model_ghz = curves["frequency_hz"] / 1e9
    noise_axis.plot(model_ghz, curves["hg_nf_model_db"], "--", color="k", label="model, tt")
    noise_axis.plot(model_ghz, curves["hg_nf_without_rgate_db"], ":", color="0.4",
                    label="model, tt, without the 0.8 ohm gate estimate")
    spec.limit_line(noise_axis, "hg_nf", "max")
    spec.limit_line(noise_axis, "hg_nf_typical", "max")
    noise_axis.axvspan(*(edge / 1e9 for edge in sparams.BAND), color="0.9")
    noise_axis.set_xlim(*SHOWN_GHZ)
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_ylabel("NF, high gain (dB)")
    noise_axis.grid(True, color="0.8")
    noise_axis.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2), frameon=False)
    noise_axis.set_title(
        f"noise bench at the channel centres, corners run of make figures, {source('noise', CORNER_RUNS, spec.corners)}",
        fontsize=8,
    )
    finish(figure, "mu_noise.png")


def intercept(spec, tones):
    levels = tones["level_dbm"]
    phasors = tones["phasor_real"] + 1j * tones["phasor_imag"]
    amplitudes = tran.available_voltage(levels)
    fit = iip3.fit_cubic(amplitudes, phasors)
    point = iip3.iip3_dbm(fit)

    figure, (power_axis, bend_axis) = plt.subplots(2, 1, figsize=(6, 6.5))

    # output power in the 500 ohm mixer resistance
    def dbm(volts):
        return 10 * np.log10(np.abs(volts) ** 2 / (2 * 500) / 1e-3)

    least = spec.bound("lg_iip3", "min")
    sweep = np.linspace(min(levels.min(), least) - 2, point + 5, 200)
    sweep_amplitude = tran.available_voltage(sweep)
    power_axis.plot(sweep, dbm(fit.a1 * sweep_amplitude), label="fundamental, a1")
    power_axis.plot(sweep, dbm(0.75 * fit.a3 * sweep_amplitude**3), label="third order, 3/4 a3 A^3")
    power_axis.plot(levels, dbm(phasors), "o", label="single-tone transients")
    power_axis.axvline(point, color="0.5", linewidth=0.8)
    spec.limit_line(power_axis, "lg_iip3", "min", vertical=True)
    power_axis.annotate(f"IIP3 {point:.1f} dBm", (point, dbm(fit.a1 * tran.available_voltage(point))),
                        textcoords="offset points", xytext=(8, -30), fontsize=8)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power in 500 ohm (dBm)")
    power_axis.set_title(f"low gain, model bench at tt, make main, {source('model', MAIN_RUNS, ['tt'])}", fontsize=8)
    power_axis.grid(True, color="0.8")
    power_axis.legend(fontsize=7)

    # the complex bend of the fundamental, which a magnitude fit would miss
    bend = phasors / (fit.a1 * amplitudes) - 1
    square = np.linspace(0, amplitudes.max() ** 2 * 1.05, 50)
    predicted = 0.75 * fit.a3 / fit.a1 * square
    bend_axis.plot(amplitudes**2 * 1e6, bend.real * 1e3, "o", label="in phase")
    bend_axis.plot(amplitudes**2 * 1e6, bend.imag * 1e3, "s", label="in quadrature")
    bend_axis.plot(square * 1e6, predicted.real * 1e3, "-", color="C0")
    bend_axis.plot(square * 1e6, predicted.imag * 1e3, "-", color="C1")
    bend_axis.set_xlabel("A^2, available source voltage squared (mV^2)")
    bend_axis.set_ylabel("fundamental / (a1 A) - 1 (x 1e-3)")
    bend_axis.grid(True, color="0.8")
    bend_axis.legend(fontsize=7)
    finish(figure, "iip3_fit_tt.png")


def finish(figure, name, bottom=0.0):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(DOC / name, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    spec = Specification()
    folder = MAIN_RUNS / "model" / "tt"
    curves = read_table(folder / "model_curves.txt", CURVE_COLUMNS)
    gain_and_match(spec, curves)
    stability_and_noise(spec, curves)
    intercept(spec, read_table(folder / "model_tones.txt", TONE_COLUMNS))


if __name__ == "__main__":
    main()
