"""Power of the whole circuit at one corner: the analog blocks' supply current from a co-simulated
run, plus the logic's as kit-cell transistors, simulated alone through the same sequence."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, number, read_values, table  # noqa: E402

INPUTS = ("gnt_ref", "gnt_dac", "req_ref")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 100e-12


def edges(times, volts, supply):
    """Crossings of half the supply, as (time, level) with level 0 or 1; the start level comes first."""
    if not 0.9 < supply < 1.5:
        raise MeasureError(f"supply {supply} V is off the supply range")
    half = supply / 2
    level = int(volts[0] > half)
    found = [(times[0], level)]
    for k in range(1, len(times)):
        now = int(volts[k] > half)
        if now != level:
            fraction = (half - volts[k - 1]) / (volts[k] - volts[k - 1])
            found.append((times[k - 1] + fraction * (times[k] - times[k - 1]), now))
            level = now
    return found


def pwl(name, node, transitions, supply):
    """A PWL source that repeats the transitions with 100 ps edges, centred on each crossing."""
    points = [(0.0, transitions[0][1] * supply)]
    for time, level in transitions[1:]:
        start = time - EDGE / 2
        if start <= points[-1][0]:
            raise MeasureError(f"{node}: edges closer than {EDGE} s at {time} s")
        points += [(start, (1 - level) * supply), (start + EDGE, level * supply)]
    words = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return f"{name} {node}_src 0 pwl({words})"


def stimulus(log, wave, supply):
    """logic_stimulus.inc: reset and enable as the circuit deck drives them, the grants and the
    reference comparator as the circuit gave them, and a stop 2 us after the circuit's done, so that
    both runs read hold over the same microsecond."""
    values = read_values(log)
    t_en, t_done = number(values, "t_en"), number(values, "t_done")
    if t_done <= t_en:
        raise MeasureError("done before enable")
    columns = table(wave, ["time"] + [f"v(xdut.{node})" for node in INPUTS])
    if columns[0][-1] < t_done + 2e-6:
        raise MeasureError(f"the circuit run ends at {columns[0][-1]} s, before 2 us of hold")
    lines = [f".param stop_time={t_done + 2e-6:.6g}",
             "Vrst_n rst_n_src 0 pwl(0 0 100n 0 101n {vdd})",
             "Ven en_src 0 pwl(0 0 200n 0 201n {vdd})",
             "Vrecal recal_src 0 0"]
    for node, volts in zip(INPUTS, columns[1:]):
        lines.append(pwl(f"V{node}", node, edges(columns[0], volts, supply), supply))
    return "\n".join(lines) + "\n"


def sums(circuit, logic, supply):
    """Calibration power and hold current, the output excluded: the co-simulated circuit draws only
    the analog blocks' current from vdd, the gate-level run only the logic's. Both decks meter the
    supply with a source in series, so a current drawn from vdd reads positive."""
    circuit_values, logic_values = read_values(circuit), read_values(logic)
    analog_cal, analog_hold = (number(circuit_values, name) for name in ("i_cal", "i_hold"))
    logic_cal, logic_hold = (number(logic_values, name) for name in ("i_cal", "i_hold"))
    for name, value in (("analog_cal", analog_cal), ("analog_hold", analog_hold),
                        ("logic_cal", logic_cal), ("logic_hold", logic_hold)):
        if value <= 0:
            raise MeasureError(f"{name} current {value} A does not flow from the supply")
    return {"cal_power_uw": (analog_cal + logic_cal) * supply * 1e6,
            "hold_ua": (analog_hold + logic_hold) * 1e6,
            "analog_cal_uw": analog_cal * supply * 1e6, "logic_cal_uw": logic_cal * supply * 1e6,
            "analog_hold_ua": analog_hold * 1e6, "logic_hold_ua": logic_hold * 1e6}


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
        wave = Path(folder, "logic_inputs.txt")
        if not wave.is_file():
            raise MeasureError("the circuit run wrote no logic_inputs.txt")
        Path(folder, "logic_stimulus.inc").write_text(stimulus(circuit, wave.read_text(), supply))
        logic = simulate("logic_power.sp", folder, root, [header, kit_cells])
        results = sums(circuit, logic, supply)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
