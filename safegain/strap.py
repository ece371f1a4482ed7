import re
import sys
from pathlib import Path

from safegain.report import Parser
from safegain.wrdata import parse_number

MIM = "sky130_fd_pr__cap_mim_m3_1"
STRAP_NODE = "cv_strap"


class StrapError(ValueError):
    pass


def add_strap(text, inductance, supply="vdd", ground="vss"):
    """Netlist text with an inductor between supply and the top plates of Cv's direct units.

    Cv's direct units are the MIM instances from supply to ground, top plate first. A damped
    arm's MIM has a node of its own on one side, so it keeps its connection.
    """
    lines = text.splitlines()
    subcircuits = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt lna_core ")]
    if len(subcircuits) != 1:
        raise StrapError(f"{len(subcircuits)} subcircuits named lna_core, one expected")
    if re.search(rf"(?<![\w.]){STRAP_NODE}(?![\w.])", text):
        raise StrapError(f"the netlist already has a net named {STRAP_NODE}")

    units = 0
    for number, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "xX" and tokens[3] == MIM and tokens[1:3] == [supply, ground]:
            lines[number] = " ".join([tokens[0], STRAP_NODE, *tokens[2:]])
            units += 1
    if not units:
        raise StrapError(f"no {MIM} from {supply} to {ground}")

    ends = [number for number in range(subcircuits[0], len(lines)) if lines[number].lower().startswith(".ends")]
    if not ends:
        raise StrapError("lna_core has no .ends")
    lines.insert(ends[0], f"Lcv_strap {supply} {STRAP_NODE} {inductance:g}")
    return "\n".join(lines) + "\n", units


def main(argv=None):
    parser = Parser(prog="python3 -m safegain.strap")
    parser.add_argument("netlist", type=Path, help="extracted lna_core")
    parser.add_argument("out", type=Path, help="edited copy")
    parser.add_argument("--henry", type=parse_number, required=True, help="strap inductance")
    try:
        options = parser.parse_args(argv)
        if not options.henry > 0:
            raise StrapError("the strap inductance must be positive")
        text, units = add_strap(options.netlist.read_text(), options.henry)
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    except (ValueError, OSError) as error:
        print(f"safegain.strap: {error}", file=sys.stderr)
        return 1
    print(f"{options.out}: {options.henry:g} H from vdd to the top plates of {units} Cv units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
