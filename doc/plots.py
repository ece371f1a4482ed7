"""Draws the datasheet curves from the runs of `make main` (schematic, typical corner)."""
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from safegain import noise, sparams
from safegain.touchstone import read_touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "main" / "spec"
DOC = ROOT / "doc"
SOURCE = "signoff sim, sp and noise benches at tt, lna_core extracted"


def networks():
    folder = RUNS / "sp" / "tt"
    return {mode: sparams.renormalize(read_touchstone(folder / f"{mode}.s2p")) for mode in ("hg", "lg")}


def gain_and_match(modes):
    figure, (gain_axis, match_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for mode, label in (("hg", "high gain"), ("lg", "low gain")):
        network = modes[mode]
        frequency = network.f / 1e9
        shown = (frequency >= 1) & (frequency <= 4)
        gain_axis.plot(frequency[shown], sparams.voltage_gain_db(network)[shown], label=label)
        match_axis.plot(frequency[shown], sparams.s11_db(network)[shown], label=label)

    for axis in (gain_axis, match_axis):
        axis.axvspan(2.405, 2.480, color="0.9")
        axis.grid(True, color="0.8")
        axis.legend()
    gain_axis.set_ylabel("gain to mixer input (dB)")
    match_axis.set_ylabel("S11 (dB)")
    match_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title(SOURCE, fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "gain_match_tt.png", dpi=90)


def stability_and_noise(modes):
    figure, (mu_axis, noise_axis) = plt.subplots(2, 1, figsize=(6, 5.5))
    for mode, label in (("hg", "high gain"), ("lg", "low gain")):
        network = modes[mode]
        mu_axis.semilogx(network.f / 1e9, sparams.mu(network), label=label)
    mu_axis.axhline(1, color="k", linewidth=0.8)
    mu_axis.set_xlabel("frequency (GHz)")
    mu_axis.set_ylabel("mu, 50 ohm in, 500 ohm out")
    mu_axis.legend()
    mu_axis.grid(True, color="0.8")
    mu_axis.set_title(SOURCE, fontsize=9)

    frequency, inoise = noise.read_noise(RUNS / "noise" / "tt" / "noise.txt")
    figure_db = noise.channel_noise_figure_db(frequency, inoise, 27.0)
    noise_axis.plot(noise.channel_centres() / 1e9, figure_db, "o-")
    noise_axis.set_xlabel("channel centre (GHz)")
    noise_axis.set_ylabel("NF, high gain (dB)")
    noise_axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(DOC / "mu_noise_tt.png", dpi=90)


def main():
    modes = networks()
    gain_and_match(modes)
    stability_and_noise(modes)


if __name__ == "__main__":
    main()
