"""Power of the whole circuit at one corner: the analog blocks' supply current from a co-simulated
run, and the logic's in hold as kit-cell transistors, the hold block driven into hold with the code
that the circuit run calibrated to, and the header off. The logic's current while calibrating is not
simulated as transistors: both blocks as kit cells take about 18 CPU-minutes a simulated microsecond.
At the typical corner the logic's gate-level netlist is run in Icarus through the inputs that the
circuit run gave it, and sta reads its power from en to done off the kit's typical Liberty, which
is characterised at 1.2 V and 25 C."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, level, number, read_values, readout, table  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_VERILOG = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
# the logic's inputs and the circuit run's vectors of them
LOGIC_INPUTS = [("rst_n", "v(rst_n)"), ("en", "v(en)"), ("recal", "v(recal)"), ("gnt_ref", "v(xdut.gnt_ref)"),
                ("gnt_dac", "v(xdut.gnt_dac)"), ("req_ref", "v(xdut.req_ref)")]


def code_include(log):
    """logic_hold_code.inc: the code that the circuit run holds, one level parameter a bit."""
    code = readout(read_values(log), "supply_end")["code"]
    return "".join(f".param trial_{bit}_level={code >> bit & 1}\n" for bit in range(8))


def sums(circuit, logic, supply):
    """Hold current, the output excluded, and the analog blocks' power while calibrating: the
    co-simulated circuit draws only the analog blocks' current from vdd. The series meters read a
    drawn current positive, the header's source negative."""
    circuit_values, logic_values = read_values(circuit), read_values(logic)
    if level(logic_values, "done_level", supply) != 1:
        raise MeasureError("the hold block did not reach hold: done is low")
    analog_cal, analog_hold = (number(circuit_values, name) for name in ("i_cal", "i_hold"))
    logic_hold, header = number(logic_values, "i_hold"), -number(logic_values, "i_header")
    for name, current in (("analog_cal", analog_cal), ("analog_hold", analog_hold),
                          ("logic_hold", logic_hold), ("header", header)):
        if current <= 0:
            raise MeasureError(f"{name} current {current} A does not flow from the supply")
    return {"hold_ua": (analog_hold + logic_hold + header) * 1e6,
            "analog_hold_ua": analog_hold * 1e6, "logic_hold_ua": logic_hold * 1e6,
            "header_off_na": header * 1e9, "analog_cal_uw": analog_cal * supply * 1e6}


def input_events(text, supply):
    """The logic's input changes in a circuit run's record of its inputs (wrdata, one scale): each
    crossing of half the supply, interpolated, as "time_ns input level" lines in time order; an input
    high at the start is set at time zero."""
    times, *waves = table(text, ["time"] + [vector for _, vector in LOGIC_INPUTS])
    threshold = supply / 2
    events = []
    for (name, _), wave in zip(LOGIC_INPUTS, waves):
        if wave[0] > threshold:
            events.append((0.0, name, 1))
        for step in range(len(times) - 1):
            low, high = wave[step], wave[step + 1]
            if (low > threshold) != (high > threshold):
                at = times[step] + (threshold - low) * (times[step + 1] - times[step]) / (high - low)
                events.append((at * 1e9, name, int(high > threshold)))
    return "".join(f"{at:.4f} {name} {value}\n" for at, name, value in sorted(events))


def report_total(report):
    """The total power, in watts, from sta's report_power."""
    totals = [line.split() for line in report.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise MeasureError("no single Total line in the power report")
    try:
        total = float(totals[0][4])
    except ValueError:
        raise MeasureError(f"unreadable Total line: {' '.join(totals[0])}") from None
    if not total > 0:
        raise MeasureError(f"total power {total} W is not positive")
    return total


def run(command, folder, log_name, environment=None):
    """Run one tool in the run folder; its output, or an error on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    Path(folder, log_name).write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} failed, see {log_name}")
    return output


def logic_activity_power(circuit, folder, root, supply, kit):
    """The logic's power from en to done: its gate-level netlist driven in Icarus by the inputs of
    the circuit run, the switching read by sta against the kit's typical Liberty."""
    values = read_values(circuit)
    start, stop = number(values, "t_en") * 1e9, number(values, "t_done") * 1e9
    if not 0 < start < stop:
        raise MeasureError(f"en at {start} ns and done at {stop} ns")
    Path(folder, "logic_events.txt").write_text(input_events(Path(folder, "logic_inputs.txt").read_text(), supply))
    netlist = Path(root, "build/logic/scout_bias_logic_gates.v")
    sources = [str(Path(kit, name)) for name in KIT_VERILOG] + [str(netlist), str(Path(root, "tb/logic_activity_tb.sv"))]
    for path in sources:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    run(["iverilog", "-g2012", "-s", "logic_activity_tb", "-o", "logic_activity.vvp"] + sources, folder,
        "logic_activity.iverilog.log")
    record = run(["vvp", "-n", "logic_activity.vvp", "+inputs=logic_events.txt", "+record=logic_activity.vcd",
                  f"+start_ns={start:.4f}", f"+stop_ns={stop:.4f}"], folder, "logic_activity.log")
    if "recorded" not in record:
        raise MeasureError("the gate-level run did not reach done, see logic_activity.log")
    environment = dict(os.environ, LIBERTY=str(Path(kit, KIT_LIBERTY)), NETLIST=str(netlist),
                       RECORD="logic_activity.vcd")
    report = run(["sta", "-no_splash", "-exit", str(Path(root, "benches/logic_power.tcl"))], folder,
                 "logic_power.log", environment)
    if re.search(r"^(Error|Warning)", report, re.M):
        raise MeasureError("sta reported a problem, see logic_power.log")
    return report_total(report)


def linked(match, root, folder):
    """A project file named as $ROOT/PATH, linked into the run folder under a lower-case name:
    ngspice lower-cases a model line, so an absolute path with capitals (a temporary clone's) is
    not found."""
    name = match[1].replace("/", "_").lower()
    link = Path(folder, name)
    link.unlink(missing_ok=True)
    link.symlink_to(Path(root, match[1]))
    return f"./{name}"


def prepare(text, root, includes, folder):
    """A deck of benches/ made ready to run in the run folder: the given files included after its
    title line, and its own includes of project files pasted in, each $ROOT/PATH in them linked into
    the run folder, as signoff does for a deck; the logic's co-simulation finds its vvp so. An include
    that is no project file is left for ngspice to find in the run folder."""
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            path = Path(root, words[1])
            if path.is_file():
                line = re.sub(r"\$ROOT/([\w./-]+)", lambda match: linked(match, root, folder),
                              path.read_text()).rstrip("\n")
        body.append(line)
    return "\n".join([lines[0]] + [f".include {name}" for name in includes] + body) + "\n"


def simulate(deck, folder, root, includes):
    """Run one deck of benches/ in the run folder; its log, or an error on any failure."""
    path = Path(folder, deck)
    path.write_text(prepare(Path(root, "benches", deck).read_text(), root, includes, folder))
    log_name = deck.replace(".sp", ".log")
    log = run(["ngspice", "-b", str(path)], folder, log_name)
    if re.search(r"^\s*(Error|error)\b|simulation aborted|timestep too small", log, re.M):
        raise MeasureError(f"{deck} failed, see {log_name}")
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply_text:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    root = Path.cwd()
    supply = float(supply_text)
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        print("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    # the gate-level logic needs the kit's cells, the co-simulated circuit only the listed blocks
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    kit_cells = kit / KIT_CELLS
    try:
        if not kit_cells.is_file():
            raise MeasureError(f"{kit_cells} is missing")
        circuit = simulate("power_circuit.sp", folder, root, [header, cells])
        Path(folder, "logic_hold_code.inc").write_text(code_include(circuit))
        logic = simulate("logic_hold.sp", folder, root, [header, kit_cells])
        results = sums(circuit, logic, supply)
        if os.environ.get("SIGNOFF_CORNER") == "typ":
            logic_uw = logic_activity_power(circuit, folder, root, supply, kit) * 1e6
            results["logic_cal_liberty_uw"] = logic_uw
            results["cal_power_liberty_uw"] = results["analog_cal_uw"] + logic_uw
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
