"""Power of the whole circuit at one corner: the analog blocks' supply current from a co-simulated
run, and the logic's in hold as kit-cell transistors, the hold block driven into hold with the code
that the circuit run calibrated to, and the header off. The logic's current while calibrating is not
simulated: both blocks as kit cells take about 17 CPU-minutes a simulated microsecond."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, level, number, read_values, readout  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def prepare(text, root, includes):
    """A deck of benches/ made ready to run in the run folder: the given files included after its
    title line, and its own includes of project files pasted in with $ROOT set, as signoff does for a
    deck; the logic's co-simulation finds its vvp through $ROOT. An include that is no project file
    is left for ngspice to find in the run folder."""
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            path = Path(root, words[1])
            if path.is_file():
                line = path.read_text().replace("$ROOT", str(root)).rstrip("\n")
        body.append(line)
    return "\n".join([lines[0]] + [f".include {name}" for name in includes] + body) + "\n"


def simulate(deck, folder, root, includes):
    """Run one deck of benches/ in the run folder; its log, or an error on any failure."""
    path = Path(folder, deck)
    path.write_text(prepare(Path(root, "benches", deck).read_text(), root, includes))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, deck.replace(".sp", ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b|simulation aborted|timestep too small", log, re.M):
        raise MeasureError(f"{deck} failed, see {deck.replace('.sp', '.log')}")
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
    kit_cells = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_CELLS)
    try:
        if not kit_cells.is_file():
            raise MeasureError(f"{kit_cells} is missing")
        circuit = simulate("power_circuit.sp", folder, root, [header, cells])
        Path(folder, "logic_hold_code.inc").write_text(code_include(circuit))
        logic = simulate("logic_hold.sp", folder, root, [header, kit_cells])
        results = sums(circuit, logic, supply)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
