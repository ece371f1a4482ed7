import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf

from safegain.iip3 import CubicFit, iip3_amplitude
from safegain.noise import BOLTZMANN, REFERENCE_KELVIN, ZERO_CELSIUS

# operating conditions of every figure
SOURCE_RESISTANCE = 50.0
MIXER_RESISTANCE = 500.0
MIXER_CAPACITANCE = 150e-15
SUPPLY_FEED = 1e-9

# the specification's coil, whatever spice/coil.spice computes
COIL_Q = 10.0
COIL_Q_FREQUENCY = 2.44e9


def coil_resistance(inductance):
    return 2 * np.pi * COIL_Q_FREQUENCY * inductance / COIL_Q


def coil(omega, inductance):
    """Admittance of a lumped coil with its series loss."""
    return 1 / (1j * omega * inductance + coil_resistance(inductance))


# top level

@dataclass
class TopLevel:
    lg: float
    ls: float
    ld: float
    rgate: float
    lsource: float
    lroute: float
    cw_gate: float
    cw_source: float
    cw_drain: float


_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def read_top_level(path):
    """Coils, gate resistance and route parts of safegain_amp in the top-level netlist."""
    values = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "safegain_amp"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0].lower()
        if name.startswith("x") and words[-2] == "coil":
            values[name[1:]] = spice_number(words[-1].split("=", 1)[1])
        elif name[0] in "rlc" and len(words) == 4:
            values[name] = spice_number(words[3])

    missing = [name for name in TopLevel.__dataclass_fields__ if name not in values]
    if missing:
        raise ValueError(f"{path}: safegain_amp has no {', '.join(missing)}")
    return TopLevel(**{name: values[name] for name in TopLevel.__dataclass_fields__})


def without_gate_resistance(top):
    return replace(top, rgate=0.0)


# nodal equations

class Circuit:
    """Nodal equations of a small-signal circuit with named noise sources.

    Node names index the matrix and "vss" is the reference. Each noise
    source is the one-sided correlation of the currents that it injects
    at every node, in A^2/Hz, kept by name so that its share of the
    output noise can be told apart.
    """

    def __init__(self, frequency, nodes):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        self.omega = 2 * np.pi * self.frequency
        self.nodes = tuple(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.matrix = np.zeros((len(self.frequency), len(self.nodes), len(self.nodes)), dtype=complex)
        self.noise = {}

    def _vector(self, first, second):
        vector = np.zeros(len(self.nodes))
        if first != "vss":
            vector[self.index[first]] += 1
        if second != "vss":
            vector[self.index[second]] -= 1
        return vector

    def _spread(self, value):
        return np.broadcast_to(np.asarray(value, dtype=complex), self.frequency.shape)

    def admittance(self, first, second, value):
        vector = self._vector(first, second)
        self.matrix += self._spread(value)[:, None, None] * np.outer(vector, vector)

    def conductance(self, first, second, value):
        self.admittance(first, second, value)

    def capacitor(self, first, second, value):
        self.admittance(first, second, 1j * self.omega * value)

    def branch(self, first, second, value, kelvin=None, name=None):
        """A passive two-terminal admittance, with noise 4kT Re(y) under name when kelvin is given."""
        value = self._spread(value)
        self.admittance(first, second, value)
        if kelvin is not None:
            self.noise_source(name, first, second, 4 * BOLTZMANN * kelvin * value.real)

    def transconductance(self, drain, source, plus, minus, value):
        """Current value * (v(plus) - v(minus)) from drain through the device to source."""
        self.matrix += self._spread(value)[:, None, None] * np.outer(self._vector(drain, source), self._vector(plus, minus))

    def transcapacitance(self, drain, source, plus, minus, value):
        self.transconductance(drain, source, plus, minus, 1j * self.omega * value)

    def noise_source(self, name, first, second, density):
        vector = self._vector(first, second)
        density = self._spread(density).real
        self._add_noise(name, density[:, None, None] * np.outer(vector, vector))

    def correlation(self, name, first_pair, second_pair, value):
        """Cross term <i1 i2*> of two noise currents, each given by its two nodes."""
        one, two = self._vector(*first_pair), self._vector(*second_pair)
        value = self._spread(value)[:, None, None]
        self._add_noise(name, value * np.outer(one, two) + value.conj() * np.outer(two, one))

    def _add_noise(self, name, matrix):
        self.noise[name] = self.noise.get(name, 0) + matrix

    def solve(self, source, drive, source_noise, output):
        """Output voltage for a current drive at source, and each noise source's share.

        source_noise is the density of the drive's own noise current, the
        one that the noise factor is referred to. The shares are output
        noise over the source's own output noise, so that one plus their
        sum is the noise factor.
        """
        impedances = np.linalg.inv(self.matrix)
        transfer = impedances[:, self.index[output], self.index[source]]
        row = impedances[:, self.index[output], :]
        reference = np.abs(transfer) ** 2 * source_noise
        shares = {
            name: np.einsum("fi,fij,fj->f", row, matrix, row.conj()).real / reference
            for name, matrix in self.noise.items()
        }
        return transfer * drive, shares, impedances


# cells by their elements

@dataclass(frozen=True)
class Element:
    """One element of a cell: kind C, G, gm or cm, and its nodes.

    C and G join two nodes. gm and cm carry a current from their first
    node to their second, set by the voltage of the third over the fourth.
    """

    name: str
    kind: str
    nodes: tuple
    about: str


@dataclass(frozen=True)
class NoiseSource:
    name: str
    nodes: tuple
    about: str


@dataclass(frozen=True)
class Topology:
    name: str
    nodes: tuple
    elements: tuple
    noise: tuple = ()
    correlations: tuple = ()


def place(circuit, element, value, nodes=None):
    """Stamp one element, its nodes renamed through nodes."""
    names = [nodes.get(node, node) if nodes else node for node in element.nodes]
    if element.kind == "C":
        circuit.capacitor(*names, value)
    elif element.kind == "G":
        circuit.conductance(*names, value)
    elif element.kind == "gm":
        circuit.transconductance(*names, value)
    elif element.kind == "cm":
        circuit.transcapacitance(*names, value)
    else:
        raise ValueError(f"element {element.name} of unknown kind {element.kind}")


def transistor(prefix, label, drain, gate, source):
    """A device with its body on vss, by its conductances and its three transcapacitances.

    The kit's charge model is not reciprocal, and a four-terminal device
    with a fixed body has three independent transcapacitances.
    """
    return (
        Element(f"{prefix}_gm", "gm", (drain, source, gate, source), f"{label} transconductance"),
        Element(f"{prefix}_gmb", "gm", (drain, source, "vss", source), f"{label} body transconductance"),
        Element(f"{prefix}_gds", "G", (drain, source), f"{label} output conductance"),
        Element(f"{prefix}_cm", "cm", (drain, source, gate, source), f"{label} transcapacitance, Cdg less Cgd"),
        Element(f"{prefix}_cmb", "cm", (drain, source, "vss", source), f"{label} body transcapacitance"),
        Element(f"{prefix}_cgx", "cm", (gate, "vss", drain, "vss"), f"{label} gate charge set by its drain"),
    )


CORE = Topology(
    "lna_core",
    ("gate", "source", "x", "drain", "vdd"),
    (
        Element("cgs", "C", ("gate", "source"), "M1 gate to source, with Cex and the gate bus"),
        Element("cgd", "C", ("gate", "x"), "M1 gate to drain"),
        Element("cg", "C", ("gate", "vss"), "gate to vss"),
        Element("rg", "G", ("gate", "vss"), "Rg to the bias line"),
        *transistor("m1", "M1", "x", "gate", "source"),
        Element("cs", "C", ("source", "vss"), "source to vss"),
        Element("cxs", "C", ("x", "source"), "node x to the source"),
        Element("cx", "C", ("x", "vss"), "node x to vss"),
        Element("cxd", "C", ("x", "drain"), "node x to the drain"),
        Element("cxv", "C", ("x", "vdd"), "node x to vdd"),
        Element("m2_gm", "gm", ("drain", "x", "vss", "x"), "M2 transconductance from its source, body included"),
        Element("m2_gds", "G", ("drain", "x"), "M2 output conductance"),
        Element("m2_cm", "cm", ("drain", "x", "vss", "x"), "M2 transcapacitance"),
        Element("m2_vdd", "cm", ("drain", "x", "vdd", "vss"), "M2 driven from vdd through R2 and C2"),
        Element("m3_gm", "gm", ("vdd", "x", "vss", "x"), "M3 transconductance from its source, body included"),
        Element("m3_gds", "G", ("vdd", "x"), "M3 output conductance"),
        Element("m3_cm", "cm", ("vdd", "x", "vss", "x"), "M3 transcapacitance"),
        Element("cd", "C", ("drain", "vss"), "drain to vss"),
        Element("ct", "C", ("drain", "vdd"), "Ct and the drain's capacitance to vdd"),
        Element("rq", "G", ("drain", "vdd"), "Rq, with Rsh and Msh in low gain"),
        Element("cv", "C", ("vdd", "vss"), "Cv and the core's own capacitance on vdd"),
        Element("r2", "G", ("vdd", "vss"), "R2 into C2, M2's gate filter"),
    ),
    (
        NoiseSource("m1", ("x", "source"), "M1 channel"),
        NoiseSource("gate", ("gate", "vss"), "Rg and M1's induced gate noise"),
        NoiseSource("m2", ("drain", "x"), "M2 channel"),
        NoiseSource("m3", ("vdd", "x"), "M3 channel"),
        NoiseSource("load", ("drain", "vdd"), "Rq, with Rsh and Msh in low gain"),
        NoiseSource("r2", ("vdd", "vss"), "R2"),
    ),
    (("m1", "gate"),),
)

BUFFER = Topology(
    "lna_buffer",
    ("drain", "rfout", "vdd_buf", "src"),
    (
        Element("mf_cgs", "C", ("drain", "src"), "MF gate to source"),
        Element("mf_cgd", "C", ("drain", "vdd_buf"), "MF gate to drain"),
        Element("cin", "C", ("drain", "vss"), "MF gate to vss"),
        *transistor("mf", "MF", "vdd_buf", "drain", "src"),
        Element("cout", "C", ("src", "rfout"), "Cout"),
        Element("csrc", "C", ("src", "vss"), "MF source to vss, the sink's drain included"),
        Element("ms_gds", "G", ("src", "vss"), "MS output conductance"),
        Element("cdec", "C", ("vdd_buf", "vss"), "vdd_buf decoupling, capacitance over the band"),
        Element("gdec", "G", ("vdd_buf", "vss"), "vdd_buf decoupling, damping conductance over the band"),
    ),
    (
        NoiseSource("mf", ("vdd_buf", "src"), "MF channel"),
        NoiseSource("ms", ("src", "vss"), "MS channel and its gate filter"),
        NoiseSource("mf_gate", ("drain", "vss"), "MF induced gate noise"),
        NoiseSource("decoupling", ("vdd_buf", "vss"), "damping resistors of the vdd_buf decoupling"),
    ),
)

MATCH = Topology(
    "lna_match",
    ("rfin", "in"),
    (
        Element("cdc", "C", ("rfin", "in"), "Cdc"),
        Element("c1", "C", ("in", "vss"), "C1"),
    ),
)

DECAP = Topology(
    "lna_decap",
    ("vdd",),
    (
        Element("cdecap", "C", ("vdd", "vss"), "lna_decap, capacitance over the band"),
        Element("gdecap", "G", ("vdd", "vss"), "lna_decap, damping conductance over the band"),
    ),
)


@dataclass
class CellFit:
    topology: Topology
    values: dict
    noise: dict
    residual: float
    noise_residual: float


def _solve_real(columns, target):
    """Least squares of real unknowns, each column scaled to unit size first."""
    design = np.column_stack([np.concatenate([column.real.ravel(), column.imag.ravel()]) for column in columns])
    goal = np.concatenate([target.real.ravel(), target.imag.ravel()])
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise ValueError("an element leaves no trace in the data")
    solution, *_ = np.linalg.lstsq(design / scale, goal, rcond=None)
    solution = solution / scale
    residual = np.linalg.norm(design @ solution - goal) / np.linalg.norm(goal)
    return solution, residual


def fit_cell(topology, frequency, admittance, correlation=None):
    """Element values and noise densities of a cell from its port data.

    admittance holds the current into each node per volt at a node, the
    other nodes held, and correlation the one-sided correlation of the
    short-circuit noise currents. Every value is taken as constant over
    the frequencies given.
    """
    frequency = np.asarray(frequency, dtype=float)
    count = len(topology.nodes)
    if admittance.shape != (len(frequency), count, count):
        raise ValueError(f"{topology.name}: admittance data of shape {admittance.shape}, {count} nodes")

    columns = []
    for element in topology.elements:
        unit = Circuit(frequency, topology.nodes)
        place(unit, element, 1.0)
        columns.append(unit.matrix)
    solution, residual = _solve_real(columns, admittance)
    values = {element.name: float(value) for element, value in zip(topology.elements, solution)}

    densities = {}
    noise_residual = 0.0
    if topology.noise:
        if correlation is None:
            raise ValueError(f"{topology.name}: no noise data")
        columns = []
        unit = Circuit(frequency, topology.nodes)
        for source in topology.noise:
            unit.noise = {}
            unit.noise_source(source.name, *source.nodes, 1.0)
            columns.append(unit.noise[source.name])
        named = {source.name: source.nodes for source in topology.noise}
        for first, second in topology.correlations:
            for part in (1.0, 1j):
                unit.noise = {}
                unit.correlation("pair", named[first], named[second], part)
                columns.append(unit.noise["pair"])
        solution, noise_residual = _solve_real(columns, correlation)
        densities = {source.name: float(value) for source, value in zip(topology.noise, solution)}
        for number, (first, second) in enumerate(topology.correlations):
            start = len(topology.noise) + 2 * number
            densities[f"{first}_{second}"] = complex(solution[start], solution[start + 1])
    return CellFit(topology, values, densities, float(residual), float(noise_residual))


def place_cell(circuit, fit, nodes, noise_group=None):
    """Stamp a fitted cell into a circuit, its nodes renamed through nodes."""
    for element in fit.topology.elements:
        place(circuit, element, fit.values[element.name], nodes)
    named = {source.name: tuple(nodes.get(node, node) for node in source.nodes) for source in fit.topology.noise}
    for source in fit.topology.noise:
        group = noise_group(source.name) if noise_group else source.name
        circuit.noise_source(group, *named[source.name], fit.noise[source.name])
    for first, second in fit.topology.correlations:
        group = noise_group(first) if noise_group else first
        circuit.correlation(group, named[first], named[second], fit.noise[f"{first}_{second}"])


# the amplifier

@dataclass
class Fits:
    """Fitted cells of one corner and gain mode."""

    temperature_celsius: float
    match: CellFit
    core: CellFit
    buffer: CellFit
    decap: CellFit


@dataclass
class Response:
    frequency: np.ndarray
    gain: np.ndarray
    gate_gain: np.ndarray
    shares: dict

    @property
    def noise_factor(self):
        return 1 + sum(self.shares.values())

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def nf_db(self):
        return 10 * np.log10(self.noise_factor)


def input_network(frequency, cdc, c1, top):
    """The pi match up to the gate estimate: Cdc, C1, Lg at Q = 10 and the gate wire."""
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=SOURCE_RESISTANCE)
    return (
        media.capacitor(cdc)
        ** media.shunt_capacitor(c1)
        ** media.inductor(top.lg)
        ** media.resistor(coil_resistance(top.lg))
        ** media.shunt_capacitor(top.cw_gate)
    )


def thevenin(network, source=SOURCE_RESISTANCE):
    """Open-circuit transfer from the source EMF and output impedance at port 2."""
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    transfer = 1 / (a + c * source)
    impedance = (b + d * source) / (a + c * source)
    return transfer, impedance


@dataclass
class SourceNetwork:
    """A source behind a passive two-port, as a Norton equivalent at its output."""

    admittance: np.ndarray
    drive: np.ndarray
    source_noise: np.ndarray
    network_noise: np.ndarray


def norton_source(network, kelvin, source=SOURCE_RESISTANCE):
    """Norton form of a 1 V source EMF of resistance source behind network.

    The source resistor makes noise at 290 K and the network at kelvin.
    A passive network at one temperature gives 4kT Re(Z) at its output
    (Twiss), from which the source's own part is taken out.
    """
    transfer, impedance = thevenin(network, source)
    admittance = 1 / impedance
    carried = source * np.abs(transfer) ** 2
    source_noise = 4 * BOLTZMANN * REFERENCE_KELVIN * carried * np.abs(admittance) ** 2
    network_noise = 4 * BOLTZMANN * kelvin * (impedance.real - carried) * np.abs(admittance) ** 2
    return SourceNetwork(admittance, transfer * admittance, source_noise, network_noise)


# without the gate estimate its two nodes are joined by 1 kS
GATE_SHORT = 1e3

NODES = ("lg_out", "gate", "source", "source_pin", "x", "drain", "vdd_core", "vdd", "rfout", "vdd_buf", "src")

def _core_group(name):
    return {"r2": "supply"}.get(name, name)


def _buffer_group(name):
    return "buffer"


def respond(fits, top, frequency):
    """Gain to the mixer input, gate voltage gain and the noise shares.

    Gain is the voltage at rfout over the available source voltage. The
    source resistor makes noise at 290 K and every other passive part at
    the corner temperature.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    kelvin = fits.temperature_celsius + ZERO_CELSIUS
    circuit = Circuit(frequency, NODES)
    omega = circuit.omega

    # pi match as a Norton source ahead of the gate estimate
    cdc, c1 = fits.match.values["cdc"], fits.match.values["c1"]
    source = norton_source(input_network(frequency, cdc, c1, top), kelvin)
    circuit.branch("lg_out", "vss", source.admittance)
    circuit.noise_source("lg", "lg_out", "vss", source.network_noise)
    if top.rgate > 0:
        circuit.branch("lg_out", "gate", 1 / top.rgate, kelvin, "rgate")
    else:
        circuit.admittance("lg_out", "gate", GATE_SHORT)

    # core, Ls and the source strap, Ld
    place_cell(circuit, fits.core, {"vdd": "vdd_core"}, _core_group)
    circuit.branch("source", "source_pin", 1 / (1j * omega * top.lsource))
    circuit.capacitor("source_pin", "vss", top.cw_source)
    circuit.branch("source_pin", "vss", coil(omega, top.ls), kelvin, "ls")
    circuit.branch("vdd_core", "drain", coil(omega, top.ld), kelvin, "load")
    circuit.capacitor("drain", "vss", top.cw_drain)

    # supply route, lna_decap and feed
    circuit.branch("vdd_core", "vdd", 1 / (1j * omega * top.lroute))
    decap = 1j * omega * fits.decap.values["cdecap"] + fits.decap.values["gdecap"]
    circuit.branch("vdd", "vss", decap, kelvin, "supply")
    circuit.branch("vdd", "vss", 1 / (1j * omega * SUPPLY_FEED))

    # follower and mixer
    place_cell(circuit, fits.buffer, {}, _buffer_group)
    circuit.branch("vdd_buf", "vss", 1 / (1j * omega * SUPPLY_FEED))
    circuit.branch("rfout", "vss", 1 / MIXER_RESISTANCE, kelvin, "mixer")
    circuit.capacitor("rfout", "vss", MIXER_CAPACITANCE)

    output, shares, impedances = circuit.solve("lg_out", source.drive, source.source_noise, "rfout")
    gate = impedances[:, circuit.index["gate"], circuit.index["lg_out"]] * source.drive
    return Response(frequency, output / 0.5, gate / 0.5, shares)


def intercept_dbm(a1, a3, resistance=SOURCE_RESISTANCE):
    """Input intercept as available power from a linear gain and a cubic coefficient."""
    amplitude = iip3_amplitude(CubicFit(complex(a1), complex(a3)))
    return float(10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3))


def at_frequency(response, frequency):
    index = int(np.argmin(np.abs(response.frequency - frequency)))
    if abs(response.frequency[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"no model point at {frequency:g} Hz")
    return index
