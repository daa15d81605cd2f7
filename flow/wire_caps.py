"""The routed wires' capacitance on a kit-cell netlist of the same block.

    wire_caps.py SPEF SCALE IN.spice OUT.spice
Each net's total capacitance in SPEF, divided by SCALE (the factor the corner's extraction applied), goes
to vss as one capacitor inside the netlist's one subckt; coupling counts as capacitance to ground.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
from kit_spice import net_name, port_name  # noqa: E402

UNITS = {"PF": 1e-12, "FF": 1e-15}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CapsError(Exception):
    pass


def net_caps(spef):
    """Net name -> total capacitance in farads, from a SPEF's name map and *D_NET lines."""
    unit = re.search(r"^\*C_UNIT\s+(" + NUMBER + r")\s+(\w+)\s*$", spef, re.M)
    if not unit or unit[2].upper() not in UNITS:
        raise CapsError("no *C_UNIT in PF or FF")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef, re.M))
    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", spef, re.M):
        words = line.split()
        if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
            raise CapsError(f"unread line: {line}")
        name = names.get(words[1], words[1])
        if name.startswith("*"):
            raise CapsError(f"{name} is not in the name map")
        # SPEF escapes a bus bit's brackets
        caps[re.sub(r"\\(.)", r"\1", name)] = float(words[2]) * scale
    if not caps:
        raise CapsError("no *D_NET in the SPEF")
    return caps


def with_caps(netlist, caps, factor):
    """The netlist with a capacitor on each SPEF net, inside its one subckt."""
    if factor <= 0:
        raise CapsError(f"scale {factor} is not positive")
    lines = netlist.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise CapsError("the netlist must hold one subckt")
    ports = set(lines[heads[0]].split()[2:])
    nets = set(ports)
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0][0].upper() == "X":
            nets.update(words[1:-1])
    added = []
    for index, (name, farads) in enumerate(sorted(caps.items())):
        net = port_name(name) if port_name(name) in ports else net_name(name)
        if net not in nets:
            raise CapsError(f"SPEF net {name} is not in the netlist")
        if net in ("vdd", "vss"):
            continue
        added.append(f"Cwire_{index} {net} vss {farads / factor:.4g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    spef, factor, source, out = arguments
    try:
        for path in (spef, source):
            if not Path(path).is_file():
                raise CapsError(f"{path} is missing")
        if not re.fullmatch(NUMBER, factor):
            raise CapsError(f"scale {factor} is not a number")
        caps = net_caps(Path(spef).read_text())
        Path(out).write_text(with_caps(Path(source).read_text(), caps, float(factor)))
    except CapsError as error:
        print(f"wire_caps: {error}", file=sys.stderr)
        return 1
    print(f"{len(caps)} nets, {sum(caps.values()) / float(factor) * 1e15:.1f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
