import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from safegain import noise
from safegain.report import Parser, UsageError, figure_lines
from safegain.touchstone import read_touchstone
from safegain.wrdata import numeric_table, parse_number, read_wrdata

REFERENCE_IMPEDANCE = 50.0
MODES = {"hg": 0, "lg": 1}
MODE_NAMES = {"hg": "high gain, low_gain pin at 0 V", "lg": "low gain, low_gain pin at vdd"}
CENTRE = 2.44e9
S_SPAN = (0.1e9, 10e9)
NOISE_SPAN = (2.3e9, 2.6e9)
FIT_TOLERANCE_DB = 0.05

# a resistor of this value or more stands for an open in the noise deck
OPEN_OHMS = 1e9

RUN_COLUMNS = (
    "resistance",
    "series_inductance",
    "shunt_inductance",
    "shunt_capacitance",
    "quiet_load",
    "noisy_load",
    "pin",
)
TABLE_COLUMNS = ("frequency_hz", "nfmin_db", "gamma_opt_mag", "gamma_opt_deg", "rn_norm", "nf50_db")


class ViewsError(ValueError):
    pass


@dataclass
class NoiseParameters:
    frequency: np.ndarray
    fmin: np.ndarray
    y_opt: np.ndarray
    rn: np.ndarray
    z0: float = REFERENCE_IMPEDANCE

    @property
    def nfmin_db(self):
        return 10 * np.log10(self.fmin)

    @property
    def gamma_opt(self):
        return reflection(self.y_opt, self.z0)

    @property
    def rn_norm(self):
        return self.rn / self.z0

    def factor(self, admittance):
        admittance = np.asarray(admittance, dtype=complex)
        return self.fmin + self.rn / admittance.real * np.abs(admittance - self.y_opt) ** 2


@dataclass
class NoiseRun:
    path: Path
    frequency: np.ndarray
    inoise: np.ndarray
    elements: dict

    def admittance(self):
        omega = 2 * np.pi * self.frequency
        series = self.elements["resistance"] + 1j * omega * self.elements["series_inductance"]
        shunt = 1 / (1j * omega * self.elements["shunt_inductance"]) + 1j * omega * self.elements["shunt_capacitance"]
        return 1 / series + shunt

    def factor(self, temperature):
        return noise.noise_factor(self.inoise, temperature, self.elements["resistance"])

    @property
    def quiet(self):
        return self.elements["noisy_load"] >= OPEN_OHMS and self.elements["quiet_load"] < OPEN_OHMS

    @property
    def bench_load(self):
        return self.elements["quiet_load"] >= OPEN_OHMS and self.elements["noisy_load"] < OPEN_OHMS


def reflection(admittance, z0=REFERENCE_IMPEDANCE):
    normalized = np.asarray(admittance, dtype=complex) * z0
    return (1 - normalized) / (1 + normalized)


def distinct_count(admittances, z0=REFERENCE_IMPEDANCE, tolerance=1e-6):
    kept = []
    for value in np.asarray(admittances, dtype=complex) * z0:
        if all(abs(value - other) > tolerance * max(1.0, abs(other)) for other in kept):
            kept.append(value)
    return len(kept)


def fit_point(admittances, factors, z0=REFERENCE_IMPEDANCE):
    """Fmin, Yopt and Rn at one frequency from noise factors at several source admittances.

    Lane's linear form F = A + B g + (C + B b^2 + D b) / g is solved by least
    squares in admittances normalised to z0, so the columns are of one size.
    """
    y = np.asarray(admittances, dtype=complex).ravel() * z0
    factors = np.asarray(factors, dtype=float).ravel()
    if len(y) != len(factors):
        raise ViewsError(f"{len(y)} admittances but {len(factors)} noise factors")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(factors))):
        raise ViewsError("non-finite admittance or noise factor")
    if np.any(y.real <= 0):
        raise ViewsError("every source needs a positive conductance")
    count = distinct_count(y / z0, z0)
    if count < 4:
        raise ViewsError(f"{count} distinct source admittances, the fit needs four or more")

    g = y.real
    b = y.imag
    matrix = np.column_stack([np.ones_like(g), np.abs(y) ** 2 / g, 1 / g, b / g])
    (a, rn, c, d), _, rank, _ = np.linalg.lstsq(matrix, factors, rcond=None)
    if rank < 4:
        raise ViewsError("the source admittances do not determine the noise parameters")
    if not rn > 0:
        raise ViewsError(f"fitted noise resistance is not positive ({rn * z0:g} ohm)")

    b_opt = -d / (2 * rn)
    g_opt_squared = c / rn - b_opt**2
    if not g_opt_squared > 0:
        raise ViewsError("fitted optimum source conductance is not positive")
    g_opt = math.sqrt(g_opt_squared)
    fmin = a + 2 * rn * g_opt
    if not fmin >= 1:
        raise ViewsError(f"fitted minimum noise factor {fmin:g} is below 1")
    return fmin, complex(g_opt, b_opt) / z0, rn * z0


def fit_noise_parameters(frequency, admittances, factors, z0=REFERENCE_IMPEDANCE):
    """Noise parameters over frequency from admittances and factors shaped (runs, frequencies)."""
    frequency = np.asarray(frequency, dtype=float)
    admittances = np.atleast_2d(np.asarray(admittances, dtype=complex))
    factors = np.atleast_2d(np.asarray(factors, dtype=float))
    if admittances.shape != factors.shape or admittances.shape[1] != len(frequency):
        raise ViewsError("admittances and noise factors must be shaped (runs, frequencies)")

    points = []
    for index, value in enumerate(frequency):
        try:
            points.append(fit_point(admittances[:, index], factors[:, index], z0))
        except ViewsError as error:
            raise ViewsError(f"at {value:g} Hz: {error}") from None
    fmin, y_opt, rn = (np.array(column) for column in zip(*points))
    return NoiseParameters(frequency, fmin, y_opt.astype(complex), rn, z0)


# runs of the noise deck

def read_noise_run(path):
    path = Path(path)
    frequency, inoise = read_wrdata(path, "inoise_spectrum")
    if np.any(inoise <= 0):
        raise ViewsError(f"{path}: input-referred noise must be positive")
    elements = {}
    for name in RUN_COLUMNS:
        scale, values = read_wrdata(path, name)
        if not np.array_equal(scale, frequency):
            raise ViewsError(f"{path}: column {name} has its own frequencies")
        if np.ptp(values) > 1e-9 * np.max(np.abs(values)):
            raise ViewsError(f"{path}: {name} changes within the run")
        elements[name] = float(values[0])
    for name in ("resistance", "shunt_inductance", "quiet_load", "noisy_load"):
        if not elements[name] > 0:
            raise ViewsError(f"{path}: {name} must be positive, not {elements[name]:g}")
    for name in ("series_inductance", "shunt_capacitance"):
        if elements[name] < 0:
            raise ViewsError(f"{path}: {name} must not be negative")
    return NoiseRun(path, frequency, inoise, elements)


def mode_runs(folder, mode):
    """The runs of one mode, noise_<pin setting>_<index>.txt, in index order."""
    folder = Path(folder)
    pattern = re.compile(rf"noise_{MODES[mode]}_(\d+)\.txt")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise ViewsError(f"{folder}: no noise runs of mode {mode}")
    if sorted(found) != list(range(len(found))):
        raise ViewsError(f"{folder}: noise runs of mode {mode} are not numbered 0 to {len(found) - 1}")
    runs = [read_noise_run(found[index]) for index in range(len(found))]

    for run in runs[1:]:
        if len(run.frequency) != len(runs[0].frequency) or not np.allclose(run.frequency, runs[0].frequency):
            raise ViewsError(f"{run.path}: frequencies differ from {runs[0].path.name}")
    for run in runs:
        pin = run.elements["pin"]
        if (mode == "hg") != (pin == 0):
            raise ViewsError(f"{run.path}: low_gain pin at {pin:g} V does not select mode {mode}")
        if not (run.quiet or run.bench_load):
            raise ViewsError(f"{run.path}: exactly one of the two load resistors must be open")
    return runs


def is_fifty_ohm(run):
    return bool(np.all(np.abs(run.admittance() * REFERENCE_IMPEDANCE - 1) < 1e-4))


@dataclass
class ModeNoise:
    parameters: NoiseParameters
    nf50_db: np.ndarray
    nf50_fit_db: np.ndarray
    nf50_bench_db: np.ndarray
    sources: int


def reduce_mode(folder, mode, temperature):
    """Noise parameters of one mode and the checks of their fit at 50 ohm."""
    runs = mode_runs(folder, mode)
    quiet = [run for run in runs if run.quiet]
    fifty = [index for index, run in enumerate(quiet) if is_fifty_ohm(run)]
    bench = [run for run in runs if run.bench_load and is_fifty_ohm(run)]
    if len(fifty) != 1:
        raise ViewsError(f"{folder}: {len(fifty)} runs of mode {mode} with 50 ohm and the quiet load, 1 expected")
    if len(bench) != 1:
        raise ViewsError(f"{folder}: {len(bench)} runs of mode {mode} with 50 ohm and the noisy load, 1 expected")

    frequency = runs[0].frequency
    admittances = np.array([run.admittance() for run in quiet])
    factors = np.array([run.factor(temperature) for run in quiet])
    if np.any(factors <= 0):
        raise ViewsError(f"{folder}: noise below the source resistor's own noise in mode {mode}")
    parameters = fit_noise_parameters(frequency, admittances, factors)

    # the check leaves the 50 ohm run out of its own fit
    others = [index for index in range(len(quiet)) if index != fifty[0]]
    check = fit_noise_parameters(frequency, admittances[others], factors[others])
    nf50_fit_db = 10 * np.log10(check.factor(np.full(len(frequency), 1 / REFERENCE_IMPEDANCE)))

    nf50_db = 10 * np.log10(factors[fifty[0]])
    nf50_bench_db = noise.noise_figure_db(bench[0].inoise, temperature, bench[0].elements["resistance"])
    return ModeNoise(parameters, nf50_db, nf50_fit_db, nf50_bench_db, distinct_count(admittances[:, 0]))


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(np.asarray(frequency) - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ViewsError(f"no point at {target:g} Hz")
    return values[index]


def check_span(frequency, span, what):
    slack = 1e-9 * span[1]
    if frequency[0] > span[0] + slack or frequency[-1] < span[1] - slack:
        raise ViewsError(
            f"{what} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {span[0]:g} to {span[1]:g} Hz"
        )


# files

def run_conditions():
    names = {"corner": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    conditions = {}
    for key, variable in names.items():
        text = os.environ.get(variable, "").strip()
        if not text:
            raise UsageError(f"{variable} is not set")
        conditions[key] = text
    for key in ("vdd", "temp"):
        try:
            parse_number(conditions[key])
        except ValueError:
            raise UsageError(f"{names[key]} is not a number: {conditions[key]!r}") from None
    return conditions


def write_noise_table(path, result, conditions, mode):
    parameters = result.parameters
    gamma = parameters.gamma_opt
    lines = [f"# {key} {value}" for key, value in conditions.items()]
    lines.append(f"# mode {mode}")
    lines.append(f"# sources {result.sources}")
    lines.append("# " + " ".join(TABLE_COLUMNS))
    for row in zip(
        parameters.frequency,
        parameters.nfmin_db,
        np.abs(gamma),
        np.degrees(np.angle(gamma)),
        parameters.rn_norm,
        result.nf50_db,
    ):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_noise_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise ViewsError(f"{path}: no such file") from error
    header = {}
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            tokens = line[1:].split()
            if tokens and tokens[0] != TABLE_COLUMNS[0]:
                header[tokens[0]] = " ".join(tokens[1:])
        elif line.strip():
            rows.append((number, line.split()))
    if not rows:
        raise ViewsError(f"{path}: no data")
    values = numeric_table(path, rows, len(TABLE_COLUMNS), ViewsError)
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ViewsError(f"{path}: frequencies do not increase")
    for key in ("corner", "process", "vdd", "temp", "mode", "sources"):
        if key not in header:
            raise ViewsError(f"{path}: no {key} line in the header")
    return header, values


def write_touchstone(path, network, noise_rows, comments):
    """Two-port Touchstone 1.1 file, S as RI at 50 ohm, with the noise-parameter block.

    noise_rows hold frequency (Hz), NFmin (dB), |Gamma_opt|, its angle (degrees)
    and Rn / 50.
    """
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, REFERENCE_IMPEDANCE):
        raise ViewsError("S-parameters must be referred to 50 ohm on both ports")
    noise_rows = np.asarray(noise_rows, dtype=float)
    if noise_rows.ndim != 2 or noise_rows.shape[1] != 5 or len(noise_rows) == 0:
        raise ViewsError("noise rows must hold five columns")
    if not np.all(np.isfinite(noise_rows)) or not np.all(np.isfinite(network.s)):
        raise ViewsError("non-finite value in the data")

    # readers take a frequency that falls back as the start of the noise block
    if noise_rows[0, 0] >= network.f[-1]:
        raise ViewsError("the noise data must start below the last S-parameter frequency")
    if np.any(np.diff(noise_rows[:, 0]) <= 0):
        raise ViewsError("noise frequencies do not increase")

    lines = [f"! {line}" if line else "!" for line in comments]
    lines.append(f"# Hz S RI R {REFERENCE_IMPEDANCE:g}")
    lines.append("! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22")
    for frequency, s in zip(network.f, network.s):
        values = [frequency]
        for entry in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]):
            values += [entry.real, entry.imag]
        lines.append(" ".join(f"{value: .9e}" for value in values))
    lines.append("! noise parameters: freq NFmin(dB) |Gamma_opt| angle(Gamma_opt, deg) Rn/50")
    for row in noise_rows:
        lines.append(" ".join(f"{value: .9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_nf_file(path, frequency, figure_db, comments):
    lines = [f"# {line}" if line else "#" for line in comments]
    lines.append("# frequency (Hz), noise figure at 50 ohm (dB)")
    lines += [f"{f:.6e} {value:.4f}" for f, value in zip(frequency, figure_db)]
    Path(path).write_text("\n".join(lines) + "\n")


def check_touchstone(path, network, noise_rows):
    """Read a written file back with scikit-rf and compare it with what was written."""
    written = skrf.Network(str(path))
    if not written.noisy:
        raise ViewsError(f"{path}: scikit-rf finds no noise data")
    if len(written.f) != len(network.f) or not np.allclose(written.f, network.f):
        raise ViewsError(f"{path}: frequencies do not read back")
    if not np.allclose(written.s, network.s, rtol=1e-7, atol=1e-12):
        raise ViewsError(f"{path}: S-parameters do not read back")
    if not np.allclose(written.noise_freq.f, noise_rows[:, 0]):
        raise ViewsError(f"{path}: noise frequencies do not read back")

    band = written.interpolate(skrf.Frequency.from_f(noise_rows[:, 0], unit="Hz"))
    gamma = noise_rows[:, 2] * np.exp(1j * np.radians(noise_rows[:, 3]))
    if not np.allclose(band.nfmin_db, noise_rows[:, 1], atol=1e-6):
        raise ViewsError(f"{path}: NFmin does not read back")
    if not np.allclose(band.g_opt, gamma, atol=1e-6):
        raise ViewsError(f"{path}: Gamma_opt does not read back")
    if not np.allclose(band.rn, noise_rows[:, 4] * REFERENCE_IMPEDANCE, rtol=1e-6):
        raise ViewsError(f"{path}: Rn does not read back")


def extraction_note(cells):
    try:
        text = Path(cells).read_text()
    except FileNotFoundError as error:
        raise ViewsError(f"{cells}: no such file") from error
    if re.search(r"^\* lna_core, extracted", text, re.MULTILINE):
        return "lna_core extracted (capacitance only), the other cells from their schematics"
    return "lna_core from its schematic, not extracted"


def write_views(run, corner, out, command):
    run = Path(run)
    out = Path(out)
    sp_folder = run / "spec" / "views_sp" / corner
    noise_folder = run / "spec" / "views_noise" / corner
    out.mkdir(parents=True, exist_ok=True)
    written = []

    for mode in MODES:
        network = read_touchstone(sp_folder / f"{mode}.s2p")
        check_span(network.f, S_SPAN, f"{sp_folder / mode}.s2p")
        header, table = read_noise_table(noise_folder / f"noise_parameters_{mode}.txt")
        if header["corner"] != corner or header["mode"] != mode:
            raise ViewsError(f"{noise_folder}: table of {header['mode']} at {header['corner']}, not {mode} at {corner}")
        check_span(table[:, 0], NOISE_SPAN, f"noise table of {mode}")

        cells = extraction_note(sp_folder / "cells.spice")
        if cells != extraction_note(noise_folder / "cells.spice"):
            raise ViewsError("the S-parameter and noise runs simulated different cells")
        conditions = f"corner {corner} (process {header['process']}, vdd {header['vdd']} V, {header['temp']} C), {cells}"
        run_line = f"run: {command}" if command else f"run folder: {run}"
        common = [
            f"safegain, {MODE_NAMES[mode]}",
            conditions,
            "supplies through 1 nH feeds, iref 150 uA",
            run_line,
        ]
        touchstone_comments = [
            *common,
            "port 1 rfin, port 2 rfout, both referred to 50 ohm",
            "the mixer's 150 fF at rfout is included, its 500 ohm is not",
            f"noise parameters fitted (Lane) to .noise runs at {header['sources']} source admittances,",
            "with every source resistor referred to 290 K and a noiseless load",
        ]
        nf_comments = [
            *common,
            "noise figure of a .noise run with a 50 ohm source referred to 290 K",
            "load 500 ohm (noiseless) in parallel with the mixer's 150 fF",
        ]

        stem = f"safegain_{mode}"
        write_touchstone(out / f"{stem}.s2p", network, table[:, :5], touchstone_comments)
        check_touchstone(out / f"{stem}.s2p", network, table[:, :5])
        write_nf_file(out / f"{stem}_nf.txt", table[:, 0], table[:, 5], nf_comments)
        written += [out / f"{stem}.s2p", out / f"{stem}_nf.txt"]
    return written


# bench scripts

def post_sp(folder):
    figures = []
    for mode in MODES:
        network = read_touchstone(folder / f"{mode}.s2p")
        check_span(network.f, S_SPAN, f"{mode}.s2p")
        s = at_frequency(network.f, network.s, CENTRE)
        figures += [
            (f"{mode}_s21_50_db", 20 * math.log10(abs(s[1, 0]))),
            (f"{mode}_s11_50_db", 20 * math.log10(abs(s[0, 0]))),
        ]
    return figures


def post_noise(folder):
    conditions = run_conditions()
    temperature = parse_number(conditions["temp"])
    figures = []
    for mode in MODES:
        result = reduce_mode(folder, mode, temperature)
        frequency = result.parameters.frequency
        check_span(frequency, NOISE_SPAN, f"noise runs of {mode}")

        error = np.abs(result.nf50_fit_db - result.nf50_db)
        if np.max(error) > FIT_TOLERANCE_DB:
            worst = frequency[int(np.argmax(error))]
            raise ViewsError(
                f"mode {mode}: the fit misses the 50 ohm run by {np.max(error):.3f} dB at {worst:g} Hz"
            )
        write_noise_table(folder / f"noise_parameters_{mode}.txt", result, conditions, mode)

        parameters = result.parameters
        gamma = at_frequency(frequency, parameters.gamma_opt, CENTRE)
        figures += [
            (f"{mode}_nfmin_db", at_frequency(frequency, parameters.nfmin_db, CENTRE)),
            (f"{mode}_gamma_opt_mag", abs(gamma)),
            (f"{mode}_gamma_opt_deg", math.degrees(np.angle(gamma))),
            (f"{mode}_rn_norm", at_frequency(frequency, parameters.rn_norm, CENTRE)),
            (f"{mode}_nf50_db", at_frequency(frequency, result.nf50_db, CENTRE)),
            (f"{mode}_nf50_fit_db", at_frequency(frequency, result.nf50_fit_db, CENTRE)),
            (f"{mode}_nf50_bench_load_db", at_frequency(frequency, result.nf50_bench_db, CENTRE)),
            (f"{mode}_fit_error_db", float(np.max(error))),
        ]
    return figures


def _parser():
    parser = Parser(prog="python3 -m safegain.views")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("sp", help="check hg.s2p and lg.s2p in $SIGNOFF_DIR")
    commands.add_parser("noise", help="fit the noise runs in $SIGNOFF_DIR")
    write = commands.add_parser("write", help="join the two runs into the view files")
    write.add_argument("run", type=Path, help="the --out folder of signoff sim")
    write.add_argument("--corner", required=True)
    write.add_argument("--out", type=Path, required=True)
    write.add_argument("--command", default="", help="the signoff command that made the run, for the headers")
    return parser


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        options = _parser().parse_args(argv)
        with np.errstate(divide="ignore", invalid="ignore"):
            if options.action == "write":
                for path in write_views(options.run, options.corner, options.out, options.command):
                    print(f"wrote {path}")
                return 0
            figures = post_sp(folder) if options.action == "sp" else post_noise(folder)
        lines = figure_lines(figures)
    except (ValueError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"safegain.views: {message}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
