"""Draws the datasheet curves from the runs of `make main` (typical corner, lna_core extracted)."""
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from safegain import iip3, noise, sparams, tran
from safegain.touchstone import read_touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "main" / "spec"
DOC = ROOT / "doc"
SOURCE = "signoff sim at tt, lna_core extracted"
MODES = (("hg", "high gain"), ("lg", "low gain"))


def networks():
    folder = RUNS / "sp" / "tt"
    return {mode: sparams.renormalize(read_touchstone(folder / f"{mode}.s2p")) for mode in ("hg", "lg")}


def read_table(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


def gain_and_match(modes, curves):
    figure, axes = plt.subplots(3, 1, figsize=(6, 7.5), sharex=True)
    gain_axes = {"hg": axes[0], "lg": axes[1]}
    match_axis = axes[2]
    model_frequency = curves["frequency_hz"] / 1e9
    for mode, label in MODES:
        network = modes[mode]
        frequency = network.f / 1e9
        shown = (frequency >= 2.3 - 1e-9) & (frequency <= 2.6 + 1e-9)
        gain_axes[mode].plot(frequency[shown], sparams.voltage_gain_db(network)[shown], label="sp bench")
        gain_axes[mode].plot(model_frequency, curves[f"{mode}_gain_model_db"], "--", label="model")
        gain_axes[mode].set_ylabel(f"gain, {label} (dB)")
        match_axis.plot(frequency[shown], sparams.s11_db(network)[shown], label=label)

    for axis in axes:
        axis.axvspan(2.405, 2.480, color="0.9")
        axis.grid(True, color="0.8")
        axis.legend(fontsize=8)
    match_axis.set_ylabel("S11 (dB)")
    match_axis.set_xlabel("frequency (GHz)")
    axes[0].set_title(f"{SOURCE}; gain is rfout over the available source voltage", fontsize=9)
    finish(figure, "gain_match_tt.png")


def stability_and_noise(modes, curves):
    figure, (mu_axis, noise_axis) = plt.subplots(2, 1, figsize=(6, 5.5))
    for mode, label in MODES:
        network = modes[mode]
        mu_axis.semilogx(network.f / 1e9, sparams.mu(network), label=label)
    mu_axis.axhline(1, color="k", linewidth=0.8)
    mu_axis.set_xlabel("frequency (GHz)")
    mu_axis.set_ylabel("mu, 50 ohm in, 500 ohm out")
    mu_axis.legend(fontsize=8)
    mu_axis.grid(True, color="0.8")
    mu_axis.set_title(SOURCE, fontsize=9)

    frequency, inoise = noise.read_noise(RUNS / "noise" / "tt" / "noise.txt")
    figure_db = noise.channel_noise_figure_db(frequency, inoise, 27.0)
    noise_axis.plot(noise.channel_centres() / 1e9, figure_db, "o", label="noise bench, channel centres")
    model_frequency = curves["frequency_hz"] / 1e9
    noise_axis.plot(model_frequency, curves["hg_nf_model_db"], "--", label="model")
    noise_axis.plot(model_frequency, curves["hg_nf_without_rgate_db"], ":", label="model without the 0.8 ohm gate estimate")
    noise_axis.axvspan(2.405, 2.480, color="0.9")
    noise_axis.set_xlim(2.3, 2.6)
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_ylabel("NF, high gain (dB)")
    noise_axis.grid(True, color="0.8")
    noise_axis.legend(fontsize=8)
    finish(figure, "mu_noise_tt.png")


def intercept(tones):
    levels = tones["level_dbm"]
    phasors = tones["phasor_real"] + 1j * tones["phasor_imag"]
    amplitudes = tran.available_voltage(levels)
    fit = iip3.fit_cubic(amplitudes, phasors)
    point = iip3.iip3_dbm(fit)

    figure, (power_axis, bend_axis) = plt.subplots(2, 1, figsize=(6, 6.5))

    # output power in the 500 ohm mixer resistance
    def dbm(volts):
        return 10 * np.log10(np.abs(volts) ** 2 / (2 * 500) / 1e-3)

    sweep = np.linspace(-50, point + 5, 200)
    sweep_amplitude = tran.available_voltage(sweep)
    power_axis.plot(sweep, dbm(fit.a1 * sweep_amplitude), label="fundamental, a1")
    power_axis.plot(sweep, dbm(0.75 * fit.a3 * sweep_amplitude**3), label="third order, 3/4 a3 A^3")
    power_axis.plot(levels, dbm(phasors), "o", label="single-tone transients")
    power_axis.axvline(point, color="k", linewidth=0.8)
    power_axis.annotate(f"IIP3 {point:.1f} dBm", (point, dbm(fit.a1 * tran.available_voltage(point))),
                        textcoords="offset points", xytext=(8, -30), fontsize=8)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power in 500 ohm (dBm)")
    power_axis.set_title(f"low gain, {SOURCE}, model bench", fontsize=9)
    power_axis.grid(True, color="0.8")
    power_axis.legend(fontsize=8)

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
    bend_axis.legend(fontsize=8)
    finish(figure, "iip3_fit_tt.png")


def main():
    modes = networks()
    folder = RUNS / "model" / "tt"
    curves = read_table(folder / "model_curves.txt")
    gain_and_match(modes, curves)
    stability_and_noise(modes, curves)
    intercept(read_table(folder / "model_tones.txt"))


if __name__ == "__main__":
    main()
