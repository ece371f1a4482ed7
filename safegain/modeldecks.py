from dataclasses import dataclass
from pathlib import Path

import numpy as np

from safegain import tran

ROOT = Path(__file__).resolve().parents[1]

CENTRE = 2.44e9
CIRCUIT_SWEEP = "lin 61 2.3e9 2.6e9"
BLOCK_SWEEP = "lin 13 2.3e9 2.6e9"

# the span over which the model is judged, in both the block and the whole-circuit runs
SPAN = (0.1e9, 10e9)
SPAN_SWEEP = f"dec 20 {SPAN[0]:g} {SPAN[1]:g}"

# the rotating inductor of the noise decks is j ohm at the centre frequency
ROTATION_INDUCTANCE = 1 / (2 * np.pi * CENTRE)

LEVELS_DBM = (-48.0, -45.0, -42.0, -39.0, -36.0)
# 102 steps a period, and every fault on lg_iip3 reruns the tones at five corners: 2 ps took twice
# as long and moved the intercept at tt by 0.04 dB
TIME_STEP = 4e-12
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

# whole-circuit nodes read at the operating point
PROBES = {
    "gate": "xdut.xamp.gate", "source": "xdut.xamp.source", "x": "xdut.xamp.xcore.x",
    "drain": "xdut.xamp.drain", "vdd_core": "xdut.xamp.vdd_core", "dump_core": "xdut.xamp.dump_core",
    "iref": "iref", "vdd_buf": "vdd_buf", "src": "xdut.xamp.xbuf.src", "rfout": "rfout",
    "g2": "xdut.xamp.xcore.g2", "g3": "xdut.xamp.xcore.g3", "shd": "xdut.xamp.xcore.shd",
    "nlg": "xdut.xamp.xcore.nlg", "lgb": "xdut.xamp.xcore.lgb", "arm": "xdut.xamp.xcore.arm",
    "dmpb": "xdut.xamp.xbuf.dmpb", "gs": "xdut.xamp.xbuf.gs",
}

# nodes whose fundamental the tones keep, rfout first
TONE_NODES = ("rfout", "xdut.xamp.gate", "xdut.xamp.xcore.x", "xdut.xamp.drain", "iref")


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    corner: str


@dataclass
class Cell:
    """A cell held at its ports, inner nodes included, for its admittance and noise."""

    name: str
    instance: str
    ports: tuple
    fixed: tuple = ()
    noise: bool = True


def prelude(title, setting, whole=False):
    lines = [title, f".include {setting.header}", f".include {setting.netlist}"]
    if whole:
        harness = (ROOT / "benches" / "harness.spice").read_text()
        lines.append(harness.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def circuit_deck(setting):
    """Operating points and the transistors' own response in both modes."""
    body = [
        "vsrc src 0 dc 0 ac 1",
        "rsrc src rfin 50",
        "rmix rfout 0 500",
        "vmode low_gain 0 {vdd*mode}",
        ".param mode=0",
        "xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain",
        "* klu breaks .noise",
        ".options sparse",
        ".control",
        "set num_threads=1",
    ]
    for mode, value in MODES.items():
        if value:
            body += [f"alterparam mode={value}", "reset"]
        body.append("op")
        for name, node in PROBES.items():
            body += [f"let op_{name} = v({node})", f'echo "op {mode} {name} $&op_{name}"']
        body.append(f"ac {CIRCUIT_SWEEP}")
        body.append(f"wrdata circuit_{mode}.txt v(rfout) v(xdut.xamp.gate)")
        body.append(f"ac {SPAN_SWEEP}")
        body.append(f"wrdata circuit_{mode}_span.txt v(rfout)")
        if mode == "hg":
            body += [
                f"noise v(rfout) vsrc {CIRCUIT_SWEEP}",
                "* the spectrum is the plot before the integrated noise, whatever its number",
                "setplot previous",
                "wrdata circuit_hg_noise.txt inoise_spectrum",
            ]
    body += [".endc", ".end"]
    return prelude("safegain operating points and response", setting, whole=True) + "\n".join(body) + "\n"


def cells(points, mode, vdd):
    """The leaf cells at the operating point of one gain mode."""
    low_gain = MODES[mode] * vdd
    return [
        Cell(
            f"core_{mode}",
            "xcore gate source drain iref low_gain enable vdd_core dump_core 0 lna_core",
            (("gate", points["gate"]), ("source", points["source"]), ("xcore.x", points["x"]),
             ("drain", points["drain"]), ("vdd_core", points["vdd_core"]), ("dump_core", points["dump_core"]),
             ("xcore.g2", points["g2"]), ("xcore.g3", points["g3"]), ("xcore.shd", points["shd"]),
             ("xcore.nlg", points["nlg"]), ("xcore.lgb", points["lgb"]), ("iref", points["iref"]),
             ("xcore.arm", points["arm"])),
            (f"vlg low_gain 0 dc {low_gain:.10g}", f"venable enable_drive 0 dc {vdd:.10g}", "renable enable_drive enable 100"),
        ),
        Cell(
            f"buffer_{mode}",
            "xbuf drain iref rfout vdd_buf 0 lna_buffer",
            (("drain", points["drain"]), ("rfout", points["rfout"]), ("vdd_buf", points["vdd_buf"]),
             ("xbuf.src", points["src"]), ("xbuf.dmpb", points["dmpb"]), ("iref", points["iref"]),
             ("xbuf.gs", points["gs"])),
        ),
    ]


def passive_cells(vdd):
    return [
        Cell("match", "xmatch rfin in 0 lna_match", (("rfin", 0.0), ("in", 0.0)), noise=False),
        Cell("decap", "xdecap vdd dump 0 lna_decap", (("vdd", vdd), ("xdecap.dmp", 0.0), ("dump", vdd)), noise=False),
    ]


def port_deck(title, setting, cell):
    """Port admittances and short-circuit noise correlation of one cell.

    Every port is held at its operating-point voltage by a source that
    reads its current. Noise of port pairs comes from the sum of their
    currents and from the sum with the second current turned by 90
    degrees in an ideal inductor, which gives the real and the imaginary
    part of the correlation.
    """
    count = len(cell.ports)
    body = [cell.instance]
    for index, (name, voltage) in enumerate(cell.ports, start=1):
        body.append(f"vp{index} {name} 0 dc {voltage:.10g} ac 0")
    body += list(cell.fixed)

    if cell.noise:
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

    currents = " ".join(f"i(vp{index})" for index in range(1, count + 1))
    control = [".control", "set num_threads=1"]
    for index in range(1, count + 1):
        if index > 1:
            control.append(f"alter @vp{index - 1}[acmag]=0")
        control += [
            f"alter @vp{index}[acmag]=1",
            f"ac {BLOCK_SWEEP}", f"wrdata {cell.name}_y{index}.txt {currents}",
            f"ac {SPAN_SWEEP}", f"wrdata {cell.name}_y{index}_span.txt {currents}",
        ]

    if cell.noise:
        outputs = [(f"n{index}", f"{cell.name}_n{index}.txt") for index in range(1, count + 1)]
        for first in range(1, count + 1):
            for second in range(first + 1, count + 1):
                outputs.append((f"s{first}_{second}", f"{cell.name}_s{first}_{second}.txt"))
                outputs.append((f"t{first}_{second}", f"{cell.name}_t{first}_{second}.txt"))
        control.append(f"alter @vp{count}[acmag]=0")
        control += ["alter @vp1[acmag]=1", "destroy all"]
        for node, name in outputs:
            control += [f"noise v({node}) vp1 {BLOCK_SWEEP}", "setplot noise1", f"wrdata {name} onoise_spectrum", "destroy all"]
    control += [".endc", ".end"]
    return prelude(title, setting) + "\n".join(body + control) + "\n"


def tone_deck(setting, level_dbm, stop_time=STOP_TIME, options="reltol=1e-5"):
    amplitude = 2 * tran.available_voltage(level_dbm)
    saved = " ".join(f"v({node})" for node in TONE_NODES)
    body = [
        f"vsrc src 0 dc 0 sin(0 {amplitude:.10g} {CENTRE:g} 0 0 0)",
        "rsrc src rfin 50",
        "rmix rfout 0 500",
        "vmode low_gain 0 {vdd}",
        "xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain",
        "* at the default reltol of 1e-3 charge leaks onto the gate, which only the bias",
        "* resistor feeds, and walks its bias by hundreds of microvolts within the run",
        f".options {options}",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {TIME_STEP:g} {stop_time:g} 0 {TIME_STEP:g}",
        f"wrdata {tone_name(level_dbm)}.txt {saved}",
        ".endc",
        ".end",
    ]
    title = f"safegain low-gain single tone at {level_dbm:g} dBm"
    return prelude(title, setting, whole=True) + "\n".join(body) + "\n"


def tone_name(level_dbm):
    return f"tone_{-level_dbm:g}dbm".replace(".", "p")
