"""The model's parameters at one corner from block simulations, then one calibration of the model with
them and one of the whole circuit as transistors, and their agreement. The decks run in the run folder,
three at a time, each on one thread; parameters go to params.txt in the model's format."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, number, read_values, readout, supply_volts, table  # noqa: E402
from power import run, simulate  # noqa: E402

# longest first, so that the whole-circuit run starts at once
DECKS = ["model_calibrate.sp", "model_ramps.sp", "model_comparator.sp", "model_settle.sp", "model_leakage.sp",
         "model_array.sp", "model_units.sp"]
PARALLEL = 3
# the reference current of the model's calibration and of the transistors' (benches/model_calibrate.sp)
IREF = 20e-6
UNITS_FULL_SCALE = 255
SWING = 0.4
# The nominal bench has no mismatch. The comparator's residual offset sigma is the comparator_offset
# row's figure, sigma of 10 mismatch samples, local CI run of 8fc5acd; the unit's comes from
# model_units, one run of 128 units with the kit's mismatch sections.
SIGMA_VOS = {"typ": 0.088e-3, "slow": 0.098e-3, "fast": 0.124e-3}
# every parameter of the model, in the order of params.txt, with its unit
PARAMETERS = [("t_bias", "s"), ("i_unit", "A"), ("i_zero", "A"), ("rnd_ratio", "1"), ("out_ratio", "1"),
              ("tau_out", "s"), ("ref_ratio", "1"), ("c_ref", "F"), ("c_dac", "F"), ("i_leak_ref", "A"),
              ("i_leak_dac", "A"), ("v_res_ref", "V"), ("v_res_dac", "V"), ("td0_ref", "s"), ("td0_dac", "s"),
              ("tdk_ref", "V"), ("tdk_dac", "V"), ("vos_ref", "V"), ("vos_dac", "V"), ("sigma_unit", "1"),
              ("sigma_vos", "V")]
# printed figures: the parameters in units that read at a glance
SCALES = {"s": ("us", 1e6), "A": ("na", 1e9), "F": ("pf", 1e12), "V": ("mv", 1e3), "1": ("", 1)}
SCALED = {"td0_ref": ("ns", 1e9), "td0_dac": ("ns", 1e9), "tau_out": ("ns", 1e9), "i_zero": ("pa", 1e12),
          "i_leak_ref": ("pa", 1e12), "i_leak_dac": ("pa", 1e12)}


def positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} = {value:.6g} is not positive")
    return value


def array(values):
    """Unit and zero-code current into ramp_dac at vref, the rounding cell against a unit, both at
    code 128, and cascode A's current at the corner's vout against cascode B's at code 128."""
    zero, full = number(values, "b_0"), number(values, "b_255")
    unit = positive("i_unit", (full - zero) / UNITS_FULL_SCALE)
    middle = positive("b_128", number(values, "b_128"))
    if abs(number(values, "b_128_again") / middle - 1) > 1e-4:
        raise MeasureError("code 128 reads differently before and after the rounding cell: not a DC solution")
    return {"i_unit": unit, "i_zero": zero,
            "rnd_ratio": positive("rnd_ratio", (number(values, "b_128_rnd") - middle) / unit),
            "out_ratio": positive("out_ratio", number(values, "a_128") / middle)}


def leakage(values):
    """Reference cascode ratio from two reference currents, and what else leaves each ramp at mid-swing."""
    low, high = number(values, "iref_low"), number(values, "iref_high")
    if not 0 < low < high:
        raise MeasureError(f"reference currents {low} and {high} A do not rise")
    ratio = positive("ref_ratio", (number(values, "ref_high") - number(values, "ref_low")) / (high - low))
    return {"ref_ratio": ratio, "i_leak_ref": number(values, "ref_low") - ratio * low,
            "i_leak_dac": number(values, "dac_low")}


def ramp_slope(values, ramp, release):
    """Slope in V/s over the 0.3 V from 0.05 to 0.35 V below the supply."""
    span = number(values, f"t2_{ramp}_{release}") - number(values, f"t1_{ramp}_{release}")
    if span <= 0:
        raise MeasureError(f"ramp_{ramp} does not fall between its levels at release {release}")
    return 0.3 / span


def ramps(values, currents):
    """Capacitance of each ramp from the slope that a known extra current adds, so leakage drops out;
    then the start below the supply that makes a ramp of the model's current and capacitance cross
    vref when the transistor ramp did (release a, at the operating currents)."""
    results = {}
    for ramp, extra, current in (("ref", "extra_ref", currents["ref"]), ("dac", "extra_dac", currents["dac"])):
        added = ramp_slope(values, ramp, "b") - ramp_slope(values, ramp, "a")
        if added <= 0:
            raise MeasureError(f"ramp_{ramp} is not faster with the extra current")
        capacitance = positive(f"c_{ramp}", number(values, extra) / added)
        crossing = number(values, f"cross_{ramp}_a") - number(values, "release_a")
        if crossing <= 0:
            raise MeasureError(f"ramp_{ramp} crosses vref before its release")
        results[f"c_{ramp}"] = capacitance
        results[f"v_res_{ramp}"] = SWING - crossing * current / capacitance
    return results


def ramp_currents(values, leak, unit):
    """The model's current off each ramp at release a: the reference through its cascode, and on
    ramp_dac the bench's current with the array at code 0."""
    return {"ref": leak["ref_ratio"] * number(values, "iref_test") + leak["i_leak_ref"],
            "dac": number(values, "idac_test") + unit["i_zero"] + leak["i_leak_dac"]}


def comparator_slope(values, path, step):
    span = number(values, f"cross_{path}{step}") - number(values, f"upper_{path}{step}")
    if span <= 0:
        raise MeasureError(f"path {path}: ramp does not fall through vref at step {step}")
    return 0.1 / span


def comparators(values):
    """Per path: the delay's 1/slope law through 0.8 and 1.2 V/us, and the offset read from 1.2 and
    0.1 V/us as the comparator_paths bench reads it. The model fires at vref + vos, positive early,
    and adds td0 + tdk / slope; tdk - vos is what the two delays fix, so tdk takes the fitted
    coefficient plus vos, and the model's delay at 0.8 and 1.2 V/us is the measured one."""
    results = {}
    for path, name in (("a", "ref"), ("b", "dac")):
        slopes = [comparator_slope(values, path, step) for step in (1, 2, 3)]
        delays = [number(values, f"edge_{path}{step}") - number(values, f"cross_{path}{step}") for step in (1, 2, 3)]
        if not slopes[2] < slopes[0] < slopes[1] or slopes[1] < 2 * slopes[2]:
            raise MeasureError(f"path {path}: slopes {slopes} V/s are not slow, middle and fast as the deck sets them")
        if min(delays[:2]) <= 0:
            raise MeasureError(f"path {path}: output edge before the crossing")
        coefficient = (delays[0] - delays[1]) / (1 / slopes[0] - 1 / slopes[1])
        errors = [slope * delay for slope, delay in zip(slopes, delays)]
        late = (slopes[1] * errors[2] - slopes[2] * errors[1]) / (slopes[1] - slopes[2])
        results[f"td0_{name}"] = delays[0] - coefficient / slopes[0]
        results[f"vos_{name}"] = -late
        results[f"tdk_{name}"] = coefficient - late
    return results


def last_outside(times, current, final, start, stop, band):
    """Time after `start` of the last sample before `stop` outside `band` of `final`, interpolated
    to the band's edge against the next sample; 0 if none is outside."""
    window = [k for k, time in enumerate(times) if start <= time < stop]
    if not window:
        raise MeasureError(f"no samples between {start} and {stop} s")
    outside = [k for k in window if abs(current[k] / final - 1) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] >= stop:
        raise MeasureError(f"current still outside {band:.0%} of its final value at {times[last]} s")
    before, after = abs(current[last] / final - 1), abs(current[last + 1] / final - 1)
    fraction = (before - band) / (before - after)
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def settle(values, wave):
    """t_bias: pwr to the ramp current within 1% of its value before the hand-over. tau_out: the
    time constant whose settling into 1% (ln 100 of them) takes as long as the output's after the
    hand-over."""
    times, ramp, out = table(wave, ["time", "i(vmeter)", "i(vsense)"])
    pwr, handover = number(values, "pwr_at"), number(values, "handover_at")
    if not 0 < pwr < handover < times[-1]:
        raise MeasureError(f"pwr at {pwr} s and hand-over at {handover} s do not fit the run")
    ramp_final = positive("ramp_final", number(values, "ramp_final"))
    out_final = positive("out_final", number(values, "out_final"))
    start = last_outside(times, ramp, ramp_final, pwr, handover, 0.01)
    if start <= 0:
        raise MeasureError("the ramp current never left 1% of its final value after pwr")
    output = last_outside(times, out, out_final, handover, times[-1] + 1, 0.01)
    return {"t_bias": start, "tau_out": positive("tau_out", output / math.log(100))}


def unit_sigma(values):
    count = number(values, "unit_count")
    if count < 30:
        raise MeasureError(f"{count:g} units are too few for a sigma")
    return {"sigma_unit": positive("unit_sigma", number(values, "unit_sigma")) / positive("unit_mean", number(values, "unit_mean"))}


def parameters(logs, read, corner):
    """Every parameter of the model from the decks' logs."""
    values = {name: read_values(text) for name, text in logs.items()}
    if corner not in SIGMA_VOS:
        raise MeasureError(f"no offset sigma recorded for corner {corner}")
    unit = array(values["model_array"])
    leak = leakage(values["model_leakage"])
    result = {**unit, **leak,
              **ramps(values["model_ramps"], ramp_currents(values["model_ramps"], leak, unit)),
              **comparators(values["model_comparator"]),
              **settle(values["model_settle"], read("model_settle_wave.txt")),
              **unit_sigma(values["model_units"]), "sigma_vos": SIGMA_VOS[corner]}
    missing = [name for name, _ in PARAMETERS if name not in result]
    if missing:
        raise MeasureError(f"parameters not measured: {', '.join(missing)}")
    return {name: result[name] for name, _ in PARAMETERS}


def params_text(params, heading):
    lines = [f"# {line}" for line in heading]
    lines += [f"{name} = {params[name]:.9g}" for name, _ in PARAMETERS]
    return "\n".join(lines) + "\n"


def printed(params):
    """The parameters as sign-off figures, param_NAME_UNIT = value."""
    figures = {}
    for name, unit in PARAMETERS:
        suffix, scale = SCALED.get(name, SCALES[unit])
        figures[f"param_{name}_{suffix}" if suffix else f"param_{name}"] = params[name] * scale
    return figures


def model_result(text):
    """code, fail, done_us and iout_done_ua as the model's calibration bench prints them."""
    values = read_values(text)
    if values.get("done_us") == "timeout":
        raise MeasureError("the model's calibration timed out")
    code, fail = number(values, "code"), number(values, "fail")
    if code != int(code) or not 0 <= code <= 255 or fail not in (0, 1):
        raise MeasureError(f"model code {code:g} or fail {fail:g} is not a logic value")
    return {"code": int(code), "fail": int(fail), "done_us": number(values, "done_us"),
            "iout_ua": number(values, "iout_done_ua")}


def transistor_result(text):
    values = read_values(text)
    done = number(values, "t_done") - number(values, "t_en")
    if done <= 0:
        raise MeasureError("done before en")
    return {**readout(values, "supply_end"), "done_us": done * 1e6, "iout_ua": number(values, "i_done") * 1e6}


def agreement(model, transistor):
    """|model - transistor| / transistor in %, of the output at done."""
    reference = positive("transistor output", transistor["iout_ua"])
    if model["iout_ua"] < 0:
        raise MeasureError(f"model output {model['iout_ua']} uA is negative")
    return abs(model["iout_ua"] - reference) / reference * 100


def model_error(model, iref):
    """The model's calibrated output at done against iref / 10, in %."""
    positive("reference current", iref)
    return (model["iout_ua"] * 1e-6 / (iref / 10) - 1) * 100


def mismatch_header(text):
    """The header with the kit's MOS mismatch sections in place of the corner's; a header of a
    mismatch sample has them already."""
    result, count = re.subn(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]+)(?:_mismatch)?\s*$", r"\1_mismatch",
                            text, flags=re.M)
    if count != 2:
        raise MeasureError(f"found {count} of the header's two MOS corner sections")
    return result


def build_model(folder, root):
    """The model's one-calibration bench, built before any deck runs, so that a missing model fails at once."""
    run(["make", "--no-print-directory", "-C", str(root), "model-vvp"], folder, "model_build.log")
    vvp = Path(root, "build/model/model_calibrate.vvp")
    if not vvp.is_file():
        raise MeasureError(f"{vvp} was not built")
    return vvp


def model_calibration(vvp, folder, supply):
    """One calibration of the model on params.txt, at 20 uA and the corner's supply."""
    return run(["vvp", "-n", str(vvp), f"+scout_bias_params={Path(folder, 'params.txt')}", f"+iref={IREF:g}",
                f"+vdd={supply}"], folder, "model_calibrate_model.log")


def main():
    folder, supply_text = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not all((folder, supply_text, header, cells, corner)):
        print("SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        supply = supply_volts({"vdd": supply_text}, "vdd")
        vvp = build_model(folder, root)
        Path(folder, "header_mismatch.spice").write_text(mismatch_header(Path(header).read_text()))
        includes = {deck: [header, cells] for deck in DECKS}
        includes["model_units.sp"] = [str(Path(folder, "header_mismatch.spice"))]
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            jobs = {deck: pool.submit(simulate, deck, folder, root, includes[deck]) for deck in DECKS}
            logs = {deck.replace(".sp", ""): job.result() for deck, job in jobs.items()}

        def read(name):
            path = Path(folder, name)
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
            return path.read_text(errors="replace")

        params = parameters(logs, read, corner)
        Path(folder, "params.txt").write_text(params_text(params, [
            f"scout_bias_model parameters at {corner}, {supply:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C,"
            " written by the model bench (benches/model.py)"]))
        model = model_result(model_calibration(vvp, folder, supply))
        transistor = transistor_result(logs["model_calibrate"])
        figures = {**printed(params), "model_iout_ua": model["iout_ua"], "transistor_iout_ua": transistor["iout_ua"],
                   "model_code": model["code"], "transistor_code": transistor["code"],
                   "model_fail": model["fail"], "transistor_fail": transistor["fail"],
                   "model_done_us": model["done_us"], "transistor_done_us": transistor["done_us"],
                   "model_error_pct": model_error(model, IREF), "agreement_pct": agreement(model, transistor)}
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
