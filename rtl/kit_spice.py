"""Kit-cell stubs for yosys, and yosys write_spice output made ready for ngspice.

    kit_spice.py stubs KIT.spice OUT.v
        blackbox modules with the kit's SPICE port order, supplies included
    kit_spice.py netlist KIT.spice IN.sp OUT.sp MODULE NAME PORT...
        the subckt MODULE of IN.sp as NAME with the ports in the order given,
        supplies on vdd and vss, bus bits as name_N; prints the cell and
        transistor counts
    kit_spice.py logic KIT.spice IN.sp OUT.sp PORT...
        the hold block as scout_bias_hold_gates on vdd, the sequencer as
        scout_bias_sequencer_gates on vdd_seq, and scout_bias_logic_gates with
        the ports in the order given, which joins both with the header
        seq_header from vdd to vdd_seq; prints the counts of each block
"""
import re
import sys

OUTPUTS = {"Y", "X", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def kit_cells(path):
    cells, name = {}, None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"ports": words[2:], "devices": 0}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].upper() in "XM" and re.search(r"sg13_\w+_[np]mos", line):
                cells[name]["devices"] += 1
    return cells


def write_stubs(kit, out):
    with open(out, "w") as stub:
        for name, cell in sorted(kit.items()):
            ports = cell["ports"]
            stub.write(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n")
            for port in ports:
                kind = "output" if port in OUTPUTS else "inout" if port in SUPPLIES else "input"
                stub.write(f"  {kind} {port};\n")
            stub.write("endmodule\n\n")


def net_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\"))


def port_name(net):
    # yosys writes split bus bits as name_N_ (or name.N)
    return re.sub(r"(\.(\d+)|_(\d+)_)$", lambda m: "_" + (m[2] or m[3]), net_name(net))


def read_subckts(source):
    subckts, name = {}, None
    with open(source) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            if words[0].upper() == ".SUBCKT":
                name = words[1]
                subckts[name] = {"ports": words[2:], "body": []}
            elif words[0].upper() == ".ENDS":
                name = None
            elif name:
                subckts[name]["body"].append(words)
    return subckts


def find_subckt(subckts, module, source):
    # yosys names a block kept in the hierarchy MODULE$TOP.INSTANCE, written MODULE_TOP.INSTANCE
    for name in subckts:
        if name == module or name.startswith(module + "_"):
            return name
    sys.exit(f"kit_spice: no subckt {module} in {source}")


def kit_lines(kit, subckt, renamed, supply):
    counts, devices, lines = {}, 0, []
    for words in subckt["body"]:
        # yosys joins two ports of one net with a zero-volt source
        if words[0].upper().startswith("V") and [w.upper() for w in words[3:]] == ["DC", "0"]:
            ends = [renamed.get(n, net_name(n)) for n in words[1:3]]
            lines.append(f"V{words[0][1:]} {ends[0]} {ends[1]} 0")
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in kit:
            sys.exit(f"kit_spice: {cell} is not a kit cell")
        kit_ports = kit[cell]["ports"]
        if len(kit_ports) != len(nets):
            sys.exit(f"kit_spice: {instance} has {len(nets)} nets for {len(kit_ports)} ports")
        supplies = {"VDD": supply, "VSS": "vss"}
        nets = [supplies.get(p, renamed.get(n, net_name(n))) for p, n in zip(kit_ports, nets)]
        dangling = [p for p, n in zip(kit_ports, nets) if n.startswith("_NC") and p not in OUTPUTS]
        if dangling:
            sys.exit(f"kit_spice: {instance} ({cell}) has open inputs {dangling}")
        lines.append(f"X{instance.lstrip('X')} {' '.join(nets)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
        devices += kit[cell]["devices"]
    return counts, devices, lines


def write_block(spice, name, ports, counts, devices, lines):
    spice.write(f"* {name}: {sum(counts.values())} kit cells, {devices} transistors, written by yosys\n")
    spice.write(f".subckt {name} {' '.join(ports)}\n")
    spice.write("\n".join(lines) + "\n")
    spice.write(f".ends {name}\n")


def print_counts(name, counts, devices):
    for cell, count in sorted(counts.items()):
        print(f"{cell:24s} {count:5d}")
    print(f"{name}: {sum(counts.values())} cells, {devices} transistors")


def convert(kit, source, out, module, name, ports):
    subckts = read_subckts(source)
    subckt = subckts[find_subckt(subckts, module, source)]
    renamed = {net: port_name(net) for net in subckt["ports"]}
    missing = set(renamed.values()) ^ (set(ports) - set(SUPPLIES.values()))
    if missing:
        sys.exit(f"kit_spice: ports differ from the yosys netlist: {sorted(missing)}")
    counts, devices, lines = kit_lines(kit, subckt, renamed, "vdd")
    with open(out, "w") as spice:
        write_block(spice, name, ports, counts, devices, lines)
    print_counts(name, counts, devices)


# the logic's blocks: module, subckt name, supply net, instance
LOGIC_BLOCKS = [
    ("scout_bias_hold", "scout_bias_hold_gates", "vdd", "Xhold"),
    ("scout_bias_sequencer", "scout_bias_sequencer_gates", "vdd_seq", "Xsequencer"),
]


def convert_logic(kit, source, out, ports):
    subckts = read_subckts(source)
    blocks, total_cells, total_devices = {}, 0, 0
    with open(out, "w") as spice:
        for module, name, supply, instance in LOGIC_BLOCKS:
            subckt = subckts[find_subckt(subckts, module, source)]
            renamed = {net: port_name(net) for net in subckt["ports"]}
            block_ports = [supply, "vss"] + [renamed[net] for net in subckt["ports"]]
            counts, devices, lines = kit_lines(kit, subckt, renamed, supply)
            write_block(spice, name, block_ports, counts, devices, lines)
            spice.write("\n")
            print_counts(name, counts, devices)
            blocks[find_subckt(subckts, module, source)] = (name, supply, instance, subckt["ports"])
            total_cells += sum(counts.values())
            total_devices += devices

        top = subckts[find_subckt(subckts, "scout_bias_logic", source)]
        renamed = {net: port_name(net) for net in top["ports"]}
        missing = set(renamed.values()) ^ (set(ports) - set(SUPPLIES.values()))
        if missing:
            sys.exit(f"kit_spice: ports differ from the yosys netlist: {sorted(missing)}")
        lines, sleep_net = [], None
        for words in top["body"]:
            instance, nets, cell = words[0], words[1:-1], words[-1]
            if cell not in blocks:
                sys.exit(f"kit_spice: {cell} in scout_bias_logic is not one of its blocks")
            name, supply, block_instance, block_ports = blocks.pop(cell)
            nets = [renamed.get(n, net_name(n)) for n in nets]
            if "seq_sleep" in block_ports:
                sleep_net = nets[block_ports.index("seq_sleep")]
            lines.append(f"{block_instance} {supply} vss {' '.join(nets)} {name}")
        if sleep_net is None:
            sys.exit("kit_spice: no seq_sleep on the hold block")
        lines.append(f"Xheader vdd vss vdd_seq {sleep_net} seq_header")
        spice.write(f"* scout_bias_logic_gates: {total_cells} kit cells, {total_devices} transistors and the header\n")
        spice.write(f".subckt scout_bias_logic_gates {' '.join(ports)}\n")
        spice.write("\n".join(lines) + "\n")
        spice.write(".ends scout_bias_logic_gates\n")
    print(f"scout_bias_logic_gates: {total_cells} cells, {total_devices} transistors and the header")


def main(argv):
    if len(argv) == 4 and argv[1] == "stubs":
        write_stubs(kit_cells(argv[2]), argv[3])
    elif len(argv) >= 7 and argv[1] == "netlist":
        convert(kit_cells(argv[2]), argv[3], argv[4], argv[5], argv[6], argv[7:])
    elif len(argv) >= 5 and argv[1] == "logic":
        convert_logic(kit_cells(argv[2]), argv[3], argv[4], argv[5:])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
