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

# coil model of spice/coil.spice
COIL_Q = 10.0
COIL_Q_FREQUENCY = 2.44e9

CORE_PORTS = ("gate", "source", "drain", "vdd_core")
BUFFER_PORTS = ("drain", "rfout", "vdd_buf")
NODES = ("gate", "source", "source_pin", "drain", "vdd_core", "vdd", "rfout", "vdd_buf")


def coil_resistance(inductance):
    return 2 * np.pi * COIL_Q_FREQUENCY * inductance / COIL_Q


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


@dataclass
class Blocks:
    """Small-signal data of the blocks at one corner and in one gain mode.

    Admittance matrices hold the current into each port per volt at a port,
    the other ports shorted. Noise matrices hold the one-sided correlation
    of the short-circuit noise currents, <i i^H> in A^2/Hz.
    """

    frequency: np.ndarray
    temperature_celsius: float
    match: np.ndarray
    core: np.ndarray
    core_noise: np.ndarray
    buffer: np.ndarray
    buffer_noise: np.ndarray
    decap: np.ndarray


@dataclass
class Response:
    frequency: np.ndarray
    gain: np.ndarray
    gate_gain: np.ndarray
    noise_factor: np.ndarray

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def nf_db(self):
        return 10 * np.log10(self.noise_factor)


def match_capacitances(blocks):
    """Cdc and C1 of lna_match from its two-port admittance, rfin then in."""
    omega = 2 * np.pi * blocks.frequency
    cdc = -blocks.match[:, 0, 1].imag / omega
    c1 = (blocks.match[:, 1, 1] + blocks.match[:, 0, 1]).imag / omega
    return cdc, c1


def input_network(frequency, cdc, c1, top, rgate=None):
    """The pi match up to the gate: Cdc, C1, Lg at Q = 10, the gate wire and Rg."""
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), z0=SOURCE_RESISTANCE)
    gate_resistance = top.rgate if rgate is None else rgate
    network = (
        media.capacitor(cdc)
        ** media.shunt_capacitor(c1)
        ** media.inductor(top.lg)
        ** media.resistor(coil_resistance(top.lg))
        ** media.shunt_capacitor(top.cw_gate)
    )
    if gate_resistance > 0:
        network = network ** media.resistor(gate_resistance)
    return network


def thevenin(network, source=SOURCE_RESISTANCE):
    """Open-circuit transfer from the source EMF and output impedance at port 2."""
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    transfer = 1 / (a + c * source)
    impedance = (b + d * source) / (a + c * source)
    return transfer, impedance


class Circuit:
    """Nodal equations of a small-signal circuit with its noise currents.

    Node names index the matrix and "vss" is the reference. Noise is the
    one-sided correlation of the current injected at every node, in A^2/Hz.
    """

    def __init__(self, frequency, nodes):
        self.frequency = np.asarray(frequency, dtype=float)
        self.omega = 2 * np.pi * self.frequency
        self.index = {name: number for number, name in enumerate(nodes)}
        shape = (len(self.frequency), len(nodes), len(nodes))
        self.matrix = np.zeros(shape, dtype=complex)
        self.noise = np.zeros(shape, dtype=complex)

    def _pair(self, first, second):
        return [self.index[name] if name != "vss" else None for name in (first, second)]

    def _add(self, target, first, second, value):
        first, second = self._pair(first, second)
        for node in (first, second):
            if node is not None:
                target[:, node, node] += value
        if first is not None and second is not None:
            target[:, first, second] -= value
            target[:, second, first] -= value

    def branch(self, first, second, admittance, kelvin=None):
        """Two-terminal admittance, with thermal noise 4kT Re(y) when kelvin is given."""
        admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), self.frequency.shape)
        self._add(self.matrix, first, second, admittance)
        if kelvin is not None:
            self.noise_current(first, second, 4 * BOLTZMANN * kelvin * admittance.real)

    def noise_current(self, first, second, density):
        density = np.broadcast_to(np.asarray(density, dtype=float), self.frequency.shape)
        self._add(self.noise, first, second, density.astype(complex))

    def ports(self, nodes, admittance, noise=None):
        """A block by its port admittances to vss and its short-circuit noise correlation."""
        index = np.array([self.index[name] for name in nodes])
        self.matrix[:, index[:, None], index[None, :]] += admittance
        if noise is not None:
            self.noise[:, index[:, None], index[None, :]] += noise

    def solve(self, source, drive, source_noise, output):
        """Output voltage for a current drive at source, and the noise factor.

        source_noise is the density of the drive's own noise current, the
        one that the noise factor is referred to.
        """
        impedances = np.linalg.inv(self.matrix)
        transfer = impedances[:, self.index[output], self.index[source]]
        row = impedances[:, self.index[output], :]
        internal = np.einsum("fi,fij,fj->f", row, self.noise, row.conj()).real
        reference = np.abs(transfer) ** 2 * source_noise
        return transfer * drive, (internal + reference) / reference, impedances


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


def respond(blocks, top, rgate=None):
    """Gain to the mixer input, gate voltage gain and noise factor.

    Gain is the voltage at rfout over the available source voltage. The
    source resistor makes noise at 290 K and every other part at the
    corner temperature.
    """
    frequency = blocks.frequency
    kelvin = blocks.temperature_celsius + ZERO_CELSIUS
    circuit = Circuit(frequency, NODES)
    omega = circuit.omega

    # pi match as a Norton source at the gate
    cdc, c1 = match_capacitances(blocks)
    source = norton_source(input_network(frequency, cdc, c1, top, rgate), kelvin)
    circuit.branch("gate", "vss", source.admittance)
    circuit.noise_current("gate", "vss", source.network_noise)

    # core with Ls and Ld
    circuit.ports(CORE_PORTS, blocks.core, blocks.core_noise)
    circuit.branch("source", "source_pin", 1 / (1j * omega * top.lsource))
    circuit.branch("source_pin", "vss", 1j * omega * top.cw_source)
    circuit.branch("source_pin", "vss", 1 / (1j * omega * top.ls + coil_resistance(top.ls)), kelvin)
    circuit.branch("vdd_core", "drain", 1 / (1j * omega * top.ld + coil_resistance(top.ld)), kelvin)
    circuit.branch("drain", "vss", 1j * omega * top.cw_drain)

    # supply route, decoupling and feed
    circuit.branch("vdd_core", "vdd", 1 / (1j * omega * top.lroute))
    circuit.branch("vdd", "vss", blocks.decap, kelvin)
    circuit.branch("vdd", "vss", 1 / (1j * omega * SUPPLY_FEED))

    # follower and mixer
    circuit.ports(BUFFER_PORTS, blocks.buffer, blocks.buffer_noise)
    circuit.branch("vdd_buf", "vss", 1 / (1j * omega * SUPPLY_FEED))
    circuit.branch("rfout", "vss", 1 / MIXER_RESISTANCE, kelvin)
    circuit.branch("rfout", "vss", 1j * omega * MIXER_CAPACITANCE)

    # a 1 V source EMF has 0.5 V available
    output, factor, impedances = circuit.solve("gate", source.drive, source.source_noise, "rfout")
    gate = impedances[:, circuit.index["gate"], circuit.index["gate"]] * source.drive
    return Response(frequency, output / 0.5, gate / 0.5, factor)


def without_gate_resistance(top):
    return replace(top, rgate=0.0)


# summary figures of the core

def core_figures(blocks):
    """Named small-signal figures of lna_core read from its port admittances."""
    omega = 2 * np.pi * blocks.frequency
    y = blocks.core
    transconductance = y[:, 2, 0] + y[:, 3, 0]
    return {
        "input_capacitance": y[:, 0, 0].imag / omega,
        "gate_source_capacitance": -y[:, 0, 1].imag / omega,
        "transconductance": transconductance,
        "drain_share": y[:, 2, 0] / transconductance,
        "drain_conductance": y[:, 2, 2].real,
        "drain_capacitance": y[:, 2, 2].imag / omega,
    }


def intercept_dbm(a1, a3, resistance=SOURCE_RESISTANCE):
    """Input intercept as available power from a linear gain and a cubic coefficient."""
    amplitude = iip3_amplitude(CubicFit(complex(a1), complex(a3)))
    return float(10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3))


def at_frequency(response, frequency):
    index = int(np.argmin(np.abs(response.frequency - frequency)))
    if abs(response.frequency[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"no model point at {frequency:g} Hz")
    return index
