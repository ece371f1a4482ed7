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

@dataclass(frozen=True)
class TopLevel:
    lg: float
    ls: float
    ld: float
    rgate: float
    lsource: float
    lroute: float
    lroute_dump: float
    cw_gate: float
    cw_source: float
    cw_drain: float


def gate_resistance(fingers, width, length, contact=152.0, sheet=48.2):
    """Gate resistance of fingers with one poly contact at each end.

    Each finger gives half a contact and a twelfth of its strip, since the
    current enters from both ends and spreads along it.
    """
    return (contact / 2 + sheet * width / (12 * length)) / fingers


# the top level as designed, which the netlist under test is compared with
DESIGN = TopLevel(
    lg=7.2e-9,
    ls=0.4e-9,
    ld=6e-9,
    rgate=gate_resistance(fingers=134, width=2.0, length=0.26),
    lsource=20e-12,
    lroute=0.2e-9,
    lroute_dump=0.2e-9,
    cw_gate=20e-15,
    cw_source=20e-15,
    cw_drain=30e-15,
)


_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def read_top_level(path):
    """Coils, gate resistance and route parts of safegain_amp in a netlist, by name."""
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
    return values


def top_level_changes(path, design=DESIGN):
    """Relative difference of each top-level value in the netlist from the design, and the names it lacks.

    A difference is a figure, never an error, so that a slipped netlist
    still gives a model and fails a row.
    """
    found = read_top_level(path)
    changes = {}
    missing = []
    for name in TopLevel.__dataclass_fields__:
        if name in found:
            # rounded, so that a value typed as designed reads exactly zero
            changes[name] = round(found[name] / getattr(design, name) - 1, 9)
        else:
            missing.append(name)
    return changes, missing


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
    """A cell's nodes, elements and noise sources.

    thermal names the conductances whose noise is 4kT G at the cell's
    temperature, for passive cells that have no noise runs of their own.
    """

    name: str
    nodes: tuple
    elements: tuple
    noise: tuple = ()
    correlations: tuple = ()
    thermal: tuple = ()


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
    with a fixed body has three independent transcapacitances. The first
    carries its current from source to drain, so that its value is Cdg less
    Cgd with the sign that the charge model gives it.
    """
    return (
        Element(f"{prefix}_gm", "gm", (drain, source, gate, source), f"{label} transconductance"),
        Element(f"{prefix}_gmb", "gm", (drain, source, "vss", source), f"{label} body transconductance"),
        Element(f"{prefix}_gds", "G", (drain, source), f"{label} output conductance"),
        Element(f"{prefix}_cm", "cm", (source, drain, gate, source), f"{label} transcapacitance, Cdg less Cgd"),
        Element(f"{prefix}_cmb", "cm", (drain, source, "vss", source), f"{label} body transcapacitance"),
        Element(f"{prefix}_cgx", "cm", (gate, "vss", drain, "vss"), f"{label} gate charge set by its drain"),
    )


def core_topology(mode):
    """lna_core in one gain mode, with the gates of M2, M3 and Msh as nodes.

    In low gain the first mode inverter holds Msh's gate (nlg) to vss and the
    second holds R3's far end (lgb) to vdd, in high gain the reverse. M3 and
    Msh are off in high gain, where only their capacitances stay. M3's drain
    is the port dump, which Rdump feeds from vdd.
    """
    low = mode == "lg"
    first_rail, second_rail = ("vss", "vdd") if low else ("vdd", "vss")
    steering = (
        *transistor("m3", "M3", "dump", "g3", "x"),
        Element("msh_gm", "gm", ("vdd", "shd", "vdd", "nlg"), "Msh transconductance"),
        Element("msh", "G", ("shd", "vdd"), "Msh channel"),
        Element("msh_cm", "cm", ("vdd", "shd", "nlg", "vdd"), "Msh transcapacitance, Cdg less Cgd"),
        Element("msh_cgx", "cm", ("nlg", "vdd", "shd", "vdd"), "Msh gate charge set by its drain"),
    ) if low else ()
    return Topology(
        "lna_core",
        ("gate", "source", "x", "drain", "vdd", "dump", "g2", "g3", "shd", "nlg", "lgb", "iref", "arm"),
        (
            # bias
            Element("mb", "G", ("iref", "vss"), "MB, the mirror diode"),
            Element("cb", "C", ("iref", "vss"), "Cb and MB's gate"),
            Element("rg", "G", ("gate", "iref"), "Rg, from the bias line to the gate"),
            Element("cgb", "C", ("gate", "iref"), "across Rg"),
            Element("gg", "G", ("gate", "vss"), "Rg's loss to the substrate, seen at the gate"),

            # input device
            Element("cgs", "C", ("gate", "source"), "M1 gate to source, with Cex and the gate bus"),
            Element("cgd", "C", ("gate", "x"), "M1 gate to drain"),
            Element("cg", "C", ("gate", "vss"), "gate to vss"),
            *transistor("m1", "M1", "x", "gate", "source"),
            Element("cs", "C", ("source", "vss"), "source to vss"),
            Element("cxs", "C", ("x", "source"), "node x to the source"),

            # cascodes and their gates
            Element("cx", "C", ("x", "vss"), "node x to vss"),
            Element("cxd", "C", ("x", "drain"), "node x to the drain"),
            Element("cxv", "C", ("x", "vdd"), "node x to vdd"),
            *transistor("m2", "M2", "drain", "g2", "x"),
            Element("c2s", "C", ("g2", "x"), "M2 gate to source"),
            Element("c2d", "C", ("g2", "drain"), "M2 gate to drain"),
            Element("c2v", "C", ("g2", "vdd"), "M2 gate wiring to vdd"),
            Element("r2", "G", ("vdd", "g2"), "R2, M2's gate feed"),
            Element("c2", "C", ("g2", "vss"), "C2 and M2's gate wiring"),
            *steering,
            Element("c3s", "C", ("g3", "x"), "M3 gate to source"),
            Element("c3d", "C", ("g3", "dump"), "M3 gate to drain"),
            Element("c3x", "C", ("g3", "drain"), "M3 gate wiring to the drain"),
            Element("c23", "C", ("g2", "g3"), "between the cascode gates"),
            Element("r3", "G", ("g3", "lgb"), "R3, M3's gate feed"),
            Element("c3", "C", ("g3", "vss"), "C3 and M3's gate wiring"),
            Element("rdump", "G", ("vdd", "dump"), "Rdump units in parallel, M3's own supply"),

            # drain tank and shunt
            Element("cd", "C", ("drain", "vss"), "drain to vss"),
            Element("ct", "C", ("drain", "vdd"), "Ct and the drain's capacitance to vdd"),
            Element("rq", "G", ("drain", "vdd"), "Rq"),
            Element("rsh", "G", ("drain", "shd"), "Rsh units in parallel"),
            Element("cshd", "C", ("shd", "vdd"), "Msh drain to its source and well"),
            Element("cshs", "C", ("shd", "vss"), "Rsh units and their wiring to vss"),
            Element("csh", "C", ("drain", "shd"), "across the Rsh units"),
            Element("cnv", "C", ("nlg", "vdd"), "Msh gate to its source and well"),
            Element("cns", "C", ("nlg", "shd"), "Msh gate to its drain"),

            # mode inverters
            Element("inv1", "G", ("nlg", first_rail), f"first mode inverter's drive to {first_rail}"),
            Element("cn", "C", ("nlg", "vss"), "nlg to vss"),
            Element("inv2", "G", ("lgb", second_rail), f"second mode inverter's drive to {second_rail}"),
            Element("inv2_gm", "gm", ("lgb", second_rail, "nlg", second_rail), "second mode inverter's gain"),
            Element("cl", "C", ("lgb", "vss"), "lgb to vss"),
            Element("clv", "C", ("lgb", "vdd"), "lgb to vdd"),
            Element("cln", "C", ("lgb", "nlg"), "second mode inverter's input to its output"),

            Element("cv", "C", ("vdd", "vss"), "Cv and the core's own capacitance on vdd"),
            Element("cva", "C", ("vdd", "arm"), "Cv's damped arm"),
            Element("rva", "G", ("arm", "vss"), "the arm's resistor units in parallel"),
        ),
        (
            NoiseSource("m1", ("x", "source"), "M1 channel"),
            NoiseSource("gate", ("gate", "iref"), "Rg and M1's induced gate noise"),
            NoiseSource("mirror", ("iref", "vss"), "MB channel"),
            NoiseSource("m2", ("drain", "x"), "M2 channel"),
            *((NoiseSource("m3", ("dump", "x"), "M3 channel"),
               NoiseSource("switch", ("shd", "vdd"), "Msh channel")) if low else ()),
            NoiseSource("load", ("drain", "vdd"), "Rq"),
            NoiseSource("shunt", ("drain", "shd"), "Rsh"),
            NoiseSource("r2", ("vdd", "g2"), "R2"),
            NoiseSource("r3", ("g3", "lgb"), "R3"),
            NoiseSource("rdump", ("vdd", "dump"), "Rdump"),
            NoiseSource("inv1", ("nlg", first_rail), "first mode inverter"),
            NoiseSource("inv2", ("lgb", second_rail), "second mode inverter"),
            NoiseSource("arm", ("arm", "vss"), "the arm's resistor"),
        ),
        (("m1", "gate"),),
    )


def with_wiring(topology):
    """The topology with a wiring capacitance between every two of its nodes, and to vss, that no element joins.

    Extraction couples every net with its neighbours, and a few femtofarads
    on the bias line or the cascode gates reach the output.
    """
    joined = {frozenset(element.nodes) for element in topology.elements if element.kind == "C"}
    extra = []
    ends = topology.nodes + ("vss",)
    for index, first in enumerate(topology.nodes):
        for second in ends[index + 1:]:
            if frozenset((first, second)) not in joined:
                extra.append(Element(f"w_{first}_{second}", "C", (first, second), f"wiring from {first} to {second}"))
    return replace(topology, elements=topology.elements + tuple(extra))


CORES = {mode: with_wiring(core_topology(mode)) for mode in ("hg", "lg")}

BUFFER = with_wiring(Topology(
    "lna_buffer",
    ("drain", "rfout", "vdd_buf", "src", "dmpb", "iref", "gs"),
    (
        Element("mf_cgs", "C", ("drain", "src"), "MF gate to source"),
        Element("mf_cgd", "C", ("drain", "vdd_buf"), "MF gate to drain"),
        Element("cin", "C", ("drain", "vss"), "MF gate to vss"),
        *transistor("mf", "MF", "vdd_buf", "drain", "src"),
        Element("cout", "C", ("src", "rfout"), "Cout"),
        Element("csrc", "C", ("src", "vss"), "MF source to vss, the sink's drain included"),
        *(element for element in transistor("ms", "MS", "src", "gs", "vss") if element.name not in ("ms_gmb", "ms_cmb")),
        Element("ms_cgs", "C", ("gs", "vss"), "Cf and MS's gate to source"),
        Element("ms_cgd", "C", ("gs", "src"), "MS gate to drain"),
        Element("rf", "G", ("iref", "gs"), "Rf, from the bias line to MS's gate"),
        Element("cdecb", "C", ("vdd_buf", "vss"), "Cdecb, the direct vdd_buf decoupling"),
        Element("cbd", "C", ("vdd_buf", "dmpb"), "Cbd, the damped vdd_buf decoupling"),
        Element("rbd", "G", ("dmpb", "vss"), "Rbd units in parallel"),
    ),
    (
        NoiseSource("mf", ("vdd_buf", "src"), "MF channel"),
        NoiseSource("ms", ("src", "vss"), "MS channel"),
        NoiseSource("mf_gate", ("drain", "vss"), "MF induced gate noise"),
        NoiseSource("rf", ("iref", "gs"), "Rf"),
        NoiseSource("decoupling", ("dmpb", "vss"), "Rbd, the vdd_buf damping"),
    ),
))

MATCH = with_wiring(Topology(
    "lna_match",
    ("rfin", "in"),
    (
        Element("cdc", "C", ("rfin", "in"), "Cdc"),
        Element("c1", "C", ("in", "vss"), "C1"),
    ),
))

DECAP = with_wiring(Topology(
    "lna_decap",
    ("vdd", "dmp", "dump"),
    (
        Element("cdd", "C", ("vdd", "vss"), "lna_decap, direct bank"),
        Element("cdamp", "C", ("vdd", "dmp"), "lna_decap, damped bank"),
        Element("rdd", "G", ("dmp", "vss"), "Rdd units in parallel"),
        Element("cdump", "C", ("dump", "vss"), "Cdump, the decoupling of M3's supply"),
    ),
    thermal=("rdd",),
))


@dataclass
class CellFit:
    topology: Topology
    values: dict
    noise: dict
    residual: float
    noise_residual: float


def _solve_real(columns, target, weights=None):
    """Least squares of real unknowns, each column scaled to unit size first.

    weights scale each frequency's equations, so that a wide sweep does
    not let its highest frequencies, where admittances are largest, set
    the fit alone.
    """
    if weights is not None:
        columns = [column * weights[:, None, None] for column in columns]
        target = target * weights[:, None, None]
    design = np.column_stack([np.concatenate([column.real.ravel(), column.imag.ravel()]) for column in columns])
    goal = np.concatenate([target.real.ravel(), target.imag.ravel()])
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise ValueError("an element leaves no trace in the data")
    solution, *_ = np.linalg.lstsq(design / scale, goal, rcond=None)
    solution = solution / scale
    residual = np.linalg.norm(design @ solution - goal) / np.linalg.norm(goal)
    return solution, residual


def fit_cell(topology, frequency, admittance, correlation=None, noise_frequency=None):
    """Element values and noise densities of a cell from its port data.

    admittance holds the current into each node per volt at a node, the
    other nodes held, and correlation the one-sided correlation of the
    short-circuit noise currents at noise_frequency (frequency when not
    given). Every value is taken as constant over the frequencies given,
    and every frequency weighs alike.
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
    weights = 1 / np.linalg.norm(admittance, axis=(1, 2))
    solution, residual = _solve_real(columns, admittance, weights)
    values = {element.name: float(value) for element, value in zip(topology.elements, solution)}

    densities = {}
    noise_residual = 0.0
    if topology.noise:
        if correlation is None:
            raise ValueError(f"{topology.name}: no noise data")
        noise_frequency = frequency if noise_frequency is None else np.asarray(noise_frequency, dtype=float)
        if correlation.shape != (len(noise_frequency), count, count):
            raise ValueError(f"{topology.name}: noise data of shape {correlation.shape}, {count} nodes")
        columns = []
        unit = Circuit(noise_frequency, topology.nodes)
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


def place_cell(circuit, fit, nodes, noise_group=None, kelvin=None):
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
    if fit.topology.thermal and kelvin is None:
        raise ValueError(f"{fit.topology.name}: thermal noise needs a temperature")
    for element in fit.topology.elements:
        if element.name in fit.topology.thermal:
            group = noise_group(element.name) if noise_group else element.name
            ends = [nodes.get(node, node) for node in element.nodes]
            circuit.noise_source(group, *ends, 4 * BOLTZMANN * kelvin * fit.values[element.name])


# the amplifier

@dataclass
class Fits:
    """Fitted cells of one corner and gain mode, and the span of the block runs."""

    temperature_celsius: float
    match: CellFit
    core: CellFit
    buffer: CellFit
    decap: CellFit
    span: tuple


@dataclass
class Response:
    frequency: np.ndarray
    gain: np.ndarray
    gate_gain: np.ndarray
    shares: dict
    drain_impedance: np.ndarray

    @property
    def noise_factor(self):
        return 1 + sum(self.shares.values())

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def nf_db(self):
        return 10 * np.log10(self.noise_factor)


def input_network(frequency, match, top):
    """The pi match up to the gate estimate: lna_match's elements, Lg at Q = 10 and the gate wire."""
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=SOURCE_RESISTANCE)
    return (
        media.shunt_capacitor(match.values["w_rfin_vss"])
        ** media.capacitor(match.values["cdc"])
        ** media.shunt_capacitor(match.values["c1"])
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

NODES = (
    "lg_out", "gate", "source", "source_pin", "x", "drain", "vdd_core", "dump_core", "g2", "g3", "shd", "nlg", "lgb",
    "iref", "arm", "vdd", "dmp", "dump", "rfout", "vdd_buf", "src", "dmpb", "gs",
)

NOISE_GROUPS = {
    "r2": "cascode_gates", "r3": "cascode_gates", "inv1": "cascode_gates", "inv2": "cascode_gates",
    "rdd": "supply", "arm": "supply", "rdump": "supply", "shunt": "load", "switch": "load",
    "mirror": "gate",
}


def _core_group(name):
    return NOISE_GROUPS.get(name, name)


def _buffer_group(name):
    return "buffer"


def respond(fits, top, frequency):
    """Gain to the mixer input, gate voltage gain and the noise shares.

    Gain is the voltage at rfout over the available source voltage. The
    source resistor makes noise at 290 K and every other passive part at
    the corner temperature. Frequencies outside the span of the block runs
    are refused, because the elements were judged only there.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    low, high = fits.span
    if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
        raise ValueError(f"the model holds from {low / 1e9:g} to {high / 1e9:g} GHz only")
    kelvin = fits.temperature_celsius + ZERO_CELSIUS
    circuit = Circuit(frequency, NODES)
    omega = circuit.omega

    # pi match as a Norton source ahead of the gate estimate
    source = norton_source(input_network(frequency, fits.match, top), kelvin)
    circuit.branch("lg_out", "vss", source.admittance)
    circuit.noise_source("lg", "lg_out", "vss", source.network_noise)
    if top.rgate > 0:
        circuit.branch("lg_out", "gate", 1 / top.rgate, kelvin, "rgate")
    else:
        circuit.admittance("lg_out", "gate", GATE_SHORT)

    # core, Ls and the source strap, Ld
    place_cell(circuit, fits.core, {"vdd": "vdd_core", "dump": "dump_core"}, _core_group)
    circuit.branch("source", "source_pin", 1 / (1j * omega * top.lsource))
    circuit.capacitor("source_pin", "vss", top.cw_source)
    circuit.branch("source_pin", "vss", coil(omega, top.ls), kelvin, "ls")
    circuit.branch("vdd_core", "drain", coil(omega, top.ld), kelvin, "load")
    circuit.capacitor("drain", "vss", top.cw_drain)

    # supply routes, lna_decap and feed
    circuit.branch("vdd_core", "vdd", 1 / (1j * omega * top.lroute))
    circuit.branch("dump_core", "dump", 1 / (1j * omega * top.lroute_dump))
    place_cell(circuit, fits.decap, {}, _core_group, kelvin)
    circuit.branch("vdd", "vss", 1 / (1j * omega * SUPPLY_FEED))

    # follower and mixer
    place_cell(circuit, fits.buffer, {}, _buffer_group)
    circuit.branch("vdd_buf", "vss", 1 / (1j * omega * SUPPLY_FEED))
    circuit.branch("rfout", "vss", 1 / MIXER_RESISTANCE, kelvin, "mixer")
    circuit.capacitor("rfout", "vss", MIXER_CAPACITANCE)

    output, shares, impedances = circuit.solve("lg_out", source.drive, source.source_noise, "rfout")
    gate = impedances[:, circuit.index["gate"], circuit.index["lg_out"]] * source.drive
    drain = impedances[:, circuit.index["drain"], circuit.index["drain"]]
    return Response(frequency, output / 0.5, gate / 0.5, shares, drain)


def intercept_dbm(a1, a3, resistance=SOURCE_RESISTANCE):
    """Input intercept as available power from a linear gain and a cubic coefficient."""
    amplitude = iip3_amplitude(CubicFit(complex(a1), complex(a3)))
    return float(10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3))


def at_frequency(response, frequency):
    index = int(np.argmin(np.abs(response.frequency - frequency)))
    if abs(response.frequency[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"no model point at {frequency:g} Hz")
    return index
