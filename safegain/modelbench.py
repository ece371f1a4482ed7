import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safegain import iip3, model, noise, tran
from safegain.post import figure_lines
from safegain.wrdata import numeric_table

ROOT = Path(__file__).resolve().parents[1]

SWEEP = (61, 2.3e9, 2.6e9)
CENTRE = 2.44e9

# the rotating inductor of the noise decks is j ohm at the centre frequency
ROTATION_INDUCTANCE = 1 / (2 * np.pi * CENTRE)

LEVELS_DBM = (-45.0, -42.0, -39.0, -36.0)
TIME_STEP = 2e-12
STOP_TIME = 60e-9
SETTLED_TIME = 24e-9
WINDOW_PERIODS = 10

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MODES = {"hg": 0, "lg": 1}


class BenchError(RuntimeError):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    corner: str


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


# decks

def prelude(title, setting, whole=False):
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    if whole:
        harness = (ROOT / "benches" / "harness.spice").read_text()
        lines.append(harness.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def circuit_deck(setting):
    """Operating points and the transistors' own response in both modes."""
    probes = {
        "gate": "xdut.xamp.gate", "source": "xdut.xamp.source", "drain": "xdut.xamp.drain",
        "vdd_core": "xdut.xamp.vdd_core", "iref": "iref", "vdd_buf": "vdd_buf", "rfout": "rfout",
    }
    body = [
        "vsrc src 0 dc 0 ac 1",
        "rsrc src rfin 50",
        "rmix rfout 0 500",
        "vmode low_gain 0 {vdd*mode}",
        ".param mode=0",
        "xdut rfin rfout low_gain iref vdd vdd_buf 0 safegain",
        "* klu breaks .noise",
        ".options sparse",
        ".control",
        "set num_threads=1",
    ]
    for mode, value in MODES.items():
        if value:
            body += [f"alterparam mode={value}", "reset"]
        body.append("op")
        for name, node in probes.items():
            body += [f"let op_{name} = v({node})", f'echo "op {mode} {name} $&op_{name}"']
        body.append(f"ac lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}")
        body.append(f"wrdata circuit_{mode}.txt v(rfout) v(xdut.xamp.gate)")
        if mode == "hg":
            body += [
                f"noise v(rfout) vsrc lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}",
                "setplot noise1",
                "wrdata circuit_hg_noise.txt inoise_spectrum",
            ]
    body += [".endc", ".end"]
    return prelude("safegain operating points and response", setting, whole=True) + "\n".join(body) + "\n"


def port_deck(title, setting, instance, ports, fixed, prefix, with_noise):
    """Port admittances and short-circuit noise correlation of one cell.

    Every port is held at its operating-point voltage by a source that
    reads its current. Noise of port pairs comes from the sum of their
    currents and from the sum with the second current turned by 90
    degrees in an ideal inductor, which gives the real and the imaginary
    part of the correlation.
    """
    count = len(ports)
    body = [instance]
    for index, (name, voltage) in enumerate(ports, start=1):
        body.append(f"vp{index} {name} 0 dc {voltage:.10g} ac 0")
    body += fixed

    if with_noise:
        for index in range(1, count + 1):
            body += [
                f"hn{index} n{index} 0 vp{index} 1",
                f"fq{index} 0 q{index} vp{index} 1",
                f"lq{index} q{index} 0 {ROTATION_INDUCTANCE:.10g}",
            ]
        for first in range(1, count + 1):
            for second in range(first + 1, count + 1):
                body += [
                    f"bs{first}_{second} s{first}_{second} 0 v=v(n{first})+v(n{second})",
                    f"bq{first}_{second} t{first}_{second} 0 v=v(n{first})+v(q{second})",
                ]
        body.append(".options sparse")

    sweep = f"lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"
    currents = " ".join(f"i(vp{index})" for index in range(1, count + 1))
    control = [".control", "set num_threads=1"]
    for index in range(1, count + 1):
        if index > 1:
            control.append(f"alter @vp{index - 1}[acmag]=0")
        control += [f"alter @vp{index}[acmag]=1", f"ac {sweep}", f"wrdata {prefix}_y{index}.txt {currents}"]

    if with_noise:
        outputs = [(f"n{index}", f"{prefix}_n{index}.txt") for index in range(1, count + 1)]
        for first in range(1, count + 1):
            for second in range(first + 1, count + 1):
                outputs.append((f"s{first}_{second}", f"{prefix}_s{first}_{second}.txt"))
                outputs.append((f"t{first}_{second}", f"{prefix}_t{first}_{second}.txt"))
        control.append(f"alter @vp{count}[acmag]=0")
        control += ["alter @vp1[acmag]=1", "destroy all"]
        for node, name in outputs:
            control += [f"noise v({node}) vp1 {sweep}", "setplot noise1", f"wrdata {name} onoise_spectrum", "destroy all"]
    control += [".endc", ".end"]
    return prelude(title, setting) + "\n".join(body + control) + "\n"


def tone_deck(setting, level_dbm):
    amplitude = 2 * tran.available_voltage(level_dbm)
    body = [
        f"vsrc src 0 dc 0 sin(0 {amplitude:.10g} {CENTRE:g} 0 0 0)",
        "rsrc src rfin 50",
        "rmix rfout 0 500",
        "vmode low_gain 0 {vdd}",
        "xdut rfin rfout low_gain iref vdd vdd_buf 0 safegain",
        "* at the default reltol of 1e-3 charge leaks onto the gate, which only the bias",
        "* resistor feeds, and walks its bias by hundreds of microvolts within the run",
        ".options reltol=1e-5",
        ".control",
        "set num_threads=1",
        "save v(rfout) v(xdut.xamp.gate) v(iref)",
        f"tran {TIME_STEP:g} {STOP_TIME:g} 0 {TIME_STEP:g}",
        f"wrdata {tone_name(level_dbm)}.txt v(rfout) v(xdut.xamp.gate) v(iref)",
        ".endc",
        ".end",
    ]
    title = f"safegain low-gain single tone at {level_dbm:g} dBm"
    return prelude(title, setting, whole=True) + "\n".join(body) + "\n"


def tone_name(level_dbm):
    return f"tone_{-level_dbm:g}dbm".replace(".", "p")


# running ngspice

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish(folder, job):
    name, process, log = job
    status = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"ngspice run {name} failed: {detail}; see {folder / (name + '.log')}")
    return text


def run(folder, name, text):
    return finish(folder, start(folder, name, text))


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


def read_operating_points(log):
    points = {mode: {} for mode in MODES}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "op" and words[1] in points:
            try:
                points[words[1]][words[2]] = float(words[3])
            except ValueError:
                raise BenchError(f"operating point not a number: {line.strip()}") from None
    return points


def read_ports(folder, prefix, count, with_noise):
    frequency = None
    admittance = None
    for index in range(1, count + 1):
        scale, currents = read_columns(folder / f"{prefix}_y{index}.txt", count)
        if admittance is None:
            frequency = scale
            admittance = np.zeros((len(scale), count, count), dtype=complex)
        # the sources read the current leaving the cell
        admittance[:, :, index - 1] = -currents

    if not with_noise:
        return frequency, admittance, None

    def density(name):
        scale, values = read_columns(folder / f"{prefix}_{name}.txt", 1)
        if len(scale) != len(frequency) or not np.allclose(scale, frequency):
            raise BenchError(f"{prefix}_{name}.txt: frequencies differ from the ac runs")
        return np.abs(values[:, 0]) ** 2

    rotation = 2 * np.pi * frequency * ROTATION_INDUCTANCE
    correlation = np.zeros((len(frequency), count, count), dtype=complex)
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
    return frequency, admittance, correlation


def window_mean(time, voltage, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, voltage), grid) / (stop - start))


def settled_phasor(path):
    """Fundamental at rfout once the gate bias has settled.

    The gate is fed through the 28 kohm bias resistor with about 5 pF
    around it, so the small shift that the tone's onset leaves on its bias
    takes longer than the run to decay. Every window's phasor is regressed
    on the mean voltage across that resistor, and the phasor at zero
    voltage, where the gate bias is back at rest, is kept.
    """
    time, data = read_columns(path, 3)
    output, gate, reference = data[:, 0].real, data[:, 1].real, data[:, 2].real
    period = 1 / CENTRE
    starts = SETTLED_TIME + period * WINDOW_PERIODS * np.arange(int((STOP_TIME - SETTLED_TIME) * CENTRE / WINDOW_PERIODS))
    if len(starts) < 3:
        raise BenchError(f"{path}: fewer than three windows after {SETTLED_TIME:g} s")
    phasors = np.array([tran.fundamental_phasor(time, output, CENTRE, s, s + WINDOW_PERIODS * period) for s in starts])
    offsets = np.array([window_mean(time, gate - reference, s, s + WINDOW_PERIODS * period) for s in starts])
    design = np.column_stack([np.ones(len(starts)), offsets]).astype(complex)
    (at_rest, slope), *_ = np.linalg.lstsq(design, phasors, rcond=None)
    return complex(at_rest), offsets


# the bench

def simulate(setting, levels=LEVELS_DBM):
    folder = setting.folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    for old in folder.glob("*.txt"):
        old.unlink()

    tones = [start(folder, tone_name(level), tone_deck(setting, level)) for level in levels]
    try:
        log = run(folder, "circuit", circuit_deck(setting))
        points = read_operating_points(log)
        for mode, values in points.items():
            missing = {"gate", "source", "drain", "vdd_core", "iref", "vdd_buf", "rfout"} - set(values)
            if missing:
                raise BenchError(f"no operating point of {', '.join(sorted(missing))} in {mode}")

        for mode, value in MODES.items():
            op = points[mode]
            core = port_deck(
                f"lna_core ports, {mode}", setting,
                "xcore gate source drain iref low_gain vdd_core 0 lna_core",
                [("gate", op["gate"]), ("source", op["source"]), ("drain", op["drain"]), ("vdd_core", op["vdd_core"])],
                [f"viref iref 0 dc {op['iref']:.10g}", f"vlg low_gain 0 dc {value * setting.vdd:.10g}"],
                f"core_{mode}", with_noise=True,
            )
            run(folder, f"core_{mode}", core)
            buffer = port_deck(
                f"lna_buffer ports, {mode}", setting,
                "xbuf drain iref rfout vdd_buf 0 lna_buffer",
                [("drain", op["drain"]), ("rfout", op["rfout"]), ("vdd_buf", op["vdd_buf"])],
                [f"viref iref 0 dc {op['iref']:.10g}"],
                f"buffer_{mode}", with_noise=True,
            )
            run(folder, f"buffer_{mode}", buffer)

        run(folder, "match", port_deck("lna_match ports", setting, "xmatch rfin in 0 lna_match",
                                       [("rfin", 0.0), ("in", 0.0)], [], "match", with_noise=False))
        run(folder, "decap", port_deck("lna_decap port", setting, "xdecap vdd 0 lna_decap",
                                       [("vdd", setting.vdd)], [], "decap", with_noise=False))
    finally:
        for job in tones:
            job[1].wait()
            job[2].close()
    for job in tones:
        finish(folder, job)


def blocks_for(folder, mode, temperature):
    frequency, core, core_noise = read_ports(folder, f"core_{mode}", 4, with_noise=True)
    _, buffer, buffer_noise = read_ports(folder, f"buffer_{mode}", 3, with_noise=True)
    _, match, _ = read_ports(folder, "match", 2, with_noise=False)
    _, decap, _ = read_ports(folder, "decap", 1, with_noise=False)
    return model.Blocks(frequency, temperature, match, core, core_noise, buffer, buffer_noise, decap[:, 0, 0])


def transistor_response(folder, mode):
    frequency, data = read_columns(folder / f"circuit_{mode}.txt", 2)
    return frequency, data[:, 0] / 0.5, data[:, 1] / 0.5


@dataclass
class Distortion:
    levels_dbm: np.ndarray
    phasors: np.ndarray
    fit: iip3.CubicFit
    check: iip3.TopLevelCheck


def reduce_tones(folder, levels=LEVELS_DBM):
    levels = np.asarray(levels, dtype=float)
    phasors = np.array([settled_phasor(folder / f"{tone_name(level)}.txt")[0] for level in levels])
    amplitudes = tran.available_voltage(levels)
    fit = iip3.fit_cubic(amplitudes, phasors)
    check = iip3.top_level_check(amplitudes, phasors)
    return Distortion(levels, phasors, fit, check)


def lg_intercept(folder, a1, levels=LEVELS_DBM):
    """Low-gain intercept from the model's linear gain and the tones' cubic term."""
    distortion = reduce_tones(folder, levels)
    if not distortion.check.passed:
        raise BenchError(
            f"dropping the {max(levels):g} dBm level moves the cubic coefficient by"
            f" {distortion.check.change * 100:.1f} %, less than 10 % needed"
        )
    return model.intercept_dbm(a1, distortion.fit.a3), distortion


def figures(folder, temperature, levels=LEVELS_DBM):
    top = model.read_top_level(ROOT / "spice" / "safegain.spice")
    results = {}
    report = []
    curves = {}

    responses = {}
    for mode in MODES:
        blocks = blocks_for(folder, mode, temperature)
        responses[mode] = model.respond(blocks, top)
        centre = model.at_frequency(responses[mode], CENTRE)
        frequency, transistors, _ = transistor_response(folder, mode)
        if len(frequency) != len(blocks.frequency) or not np.allclose(frequency, blocks.frequency):
            raise BenchError(f"circuit_{mode}.txt: frequencies differ from the block runs")
        error = responses[mode].gain_db[centre] - 20 * np.log10(abs(transistors[centre]))
        results[f"{mode}_gain_error_db"] = abs(error)
        results[f"{mode}_gain_db"] = responses[mode].gain_db[centre]
        results[f"{mode}_nf_db"] = responses[mode].nf_db[centre]
        if mode == "hg":
            scale, inoise = read_columns(folder / "circuit_hg_noise.txt", 1)
            measured = noise.noise_figure_db(np.abs(inoise[:, 0]), temperature)
            if len(scale) != len(frequency) or not np.allclose(scale, frequency):
                raise BenchError("circuit_hg_noise.txt: frequencies differ from the ac runs")
            results["hg_nf_error_db"] = abs(responses[mode].nf_db[centre] - measured[centre])
            curves["hg_nf_transistors_db"] = measured
        curves["frequency_hz"] = frequency
        curves[f"{mode}_gain_model_db"] = responses[mode].gain_db
        curves[f"{mode}_gain_transistors_db"] = 20 * np.log10(np.abs(transistors))
        curves[f"{mode}_nf_model_db"] = responses[mode].nf_db
        if mode == "hg":
            bare = model.respond(blocks, model.without_gate_resistance(top))
            results["hg_nf_without_rgate_db"] = bare.nf_db[centre]
            curves["hg_nf_without_rgate_db"] = bare.nf_db
        named = model.core_figures(blocks)
        cdc, c1 = model.match_capacitances(blocks)
        report.append(
            f"{mode}: gm {abs(named['transconductance'][centre]) * 1e3:.2f} mS,"
            f" drain share {abs(named['drain_share'][centre]):.3f},"
            f" gate-source {named['gate_source_capacitance'][centre] * 1e15:.1f} fF,"
            f" drain load {1 / named['drain_conductance'][centre]:.0f} ohm"
            f" and {named['drain_capacitance'][centre] * 1e15:.1f} fF,"
            f" Cdc {cdc[centre] * 1e15:.0f} fF, C1 {c1[centre] * 1e15:.0f} fF"
        )

    lg_centre = model.at_frequency(responses["lg"], CENTRE)
    intercept, distortion = lg_intercept(folder, responses["lg"].gain[lg_centre], levels)
    results["lg_iip3_dbm"] = intercept
    results["lg_iip3_tran_dbm"] = iip3.iip3_dbm(distortion.fit)
    results["lg_a3_top_change"] = distortion.check.change
    report.append(
        f"lg cubic fit: a1 {distortion.fit.a1:.6g}, a3 {distortion.fit.a3:.6g},"
        f" a3 without the top level moves {distortion.check.change * 100:.1f} %"
    )
    return results, report, curves, distortion


ORDER = (
    "lg_iip3_dbm", "hg_gain_error_db", "lg_gain_error_db", "hg_gain_db", "lg_gain_db",
    "hg_nf_db", "hg_nf_error_db", "hg_nf_without_rgate_db", "lg_nf_db", "lg_iip3_tran_dbm", "lg_a3_top_change",
)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safegain.modelbench")
    parser.add_argument("--reduce-only", action="store_true", help="reduce the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        setting = setting_from_environment()
        if not arguments.reduce_only:
            simulate(setting)
        results, report, curves, distortion = figures(setting.folder, setting.temperature)
        lines = figure_lines([(name, results[name]) for name in ORDER], ".6g")
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (setting.folder / "model.txt").write_text("\n".join(report) + "\n")
    write_table(setting.folder / "model_curves.txt", curves)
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
