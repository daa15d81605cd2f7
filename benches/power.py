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
    """logic_stimulus.inc: the grants and the reference comparator as the circuit gave them, and the
    windows of the circuit run."""
    values = read_values(log)
    t_en, t_done = number(values, "t_en"), number(values, "t_done")
    if t_done <= t_en:
        raise MeasureError("done before enable")
    columns = table(wave, ["time"] + [f"v(xdut.{node})" for node in INPUTS])
    lines = [f".param t_cal_start={t_en:.6g} t_cal_end={t_done:.6g}",
             f".param t_hold_start={t_done + 1e-6:.6g} t_hold_end={t_done + 2e-6:.6g}"]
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


def simulate(deck, folder, root):
    """Run one deck of benches/ in the run folder with $ROOT set; the log, or an error on any failure."""
    text = Path(root, "benches", deck).read_text().replace("$ROOT", str(root))
    path = Path(folder, deck)
    path.write_text(text)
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
    try:
        circuit = simulate("power_circuit.sp", folder, root)
        wave = Path(folder, "logic_inputs.txt")
        if not wave.is_file():
            raise MeasureError("the circuit run wrote no logic_inputs.txt")
        Path(folder, "logic_stimulus.inc").write_text(stimulus(circuit, wave.read_text(), supply))
        logic = simulate("logic_power.sp", folder, root)
        results = sums(circuit, logic, supply)
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
