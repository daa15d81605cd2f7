"""Figures computed from the raw measures that the decks print into run.log."""
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_values(text):
    """Every `name = number` line of a log, the last one of each name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = match[2]
    return values


def number(values, name):
    if name not in values:
        raise MeasureError(f"{name} missing from the log")
    text = values[name]
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{name} = {text} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {text} is not finite")
    return value


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no error to pick from")
    return max(errors, key=abs)


def level(values, name, supply):
    """A logic output read against half the supply; a level in the middle band is undecided and fails."""
    value = number(values, name)
    if 0.3 * supply < value < 0.7 * supply:
        raise MeasureError(f"{name} = {value} V is neither low nor high")
    return int(value > 0.5 * supply)


def supply_volts(values, name):
    supply = number(values, name)
    if not 0.9 < supply < 1.5:
        raise MeasureError(f"{name} = {supply} is off the supply range")
    return supply


def readout(values, supply_name):
    """Code and flags at the end of a whole-circuit run, code_0 the least significant bit."""
    supply = supply_volts(values, supply_name)
    code = sum(level(values, f"code_{bit}_end", supply) << bit for bit in range(8))
    return {"code": code, "fail": level(values, "fail_end", supply)}


def calibrate(values, target):
    """Error at 0.4 V read from done and at 0.8 V after the step, the worse of the two; and the output
    at done against its value 3 us later."""
    errors = [(number(values, name) / target - 1) * 100 for name in ("i_low", "i_high")]
    done_us = (number(values, "t_done") - number(values, "t_en")) * 1e6
    if done_us <= 0:
        raise MeasureError(f"done at {done_us} us, not after enable")
    late = number(values, "i_late")
    if late <= 0:
        raise MeasureError("no output current 3 us after done")
    return {"error_pct": worst(errors), "done_us": done_us,
            "settle_pct": (number(values, "i_low") / late - 1) * 100, **readout(values, "supply_end")}


def stuck_input(values):
    """done and fail at the end of a run with a reference input missing or stuck."""
    supply = supply_volts(values, "supply_end")
    return {"done_flag": level(values, "done_end", supply), "fail": level(values, "fail_end", supply)}


def recal(values, target):
    """Error at the second done, after a recal pulse from the running circuit, and at the first."""
    if number(values, "t_done") <= number(values, "t_recal"):
        raise MeasureError("second done before the recal pulse")
    return {"error_pct": (number(values, "i_done") / target - 1) * 100,
            "first_error_pct": (number(values, "i_first") / target - 1) * 100,
            **readout(values, "supply_end")}


def steps(currents):
    """DNL of each step and INL of each code, in end-point LSB, and the LSB."""
    if len(currents) < 3:
        raise MeasureError("fewer than three codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise MeasureError("output does not rise with the code")
    dnl = [(high - low) / lsb - 1 for low, high in zip(currents, currents[1:])]
    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    return dnl, inl, lsb


def linearity(currents):
    """DNL and INL in LSB, end-point LSB; the largest magnitudes, unsigned, with the code at which each
    occurs (for DNL, the code that the step reaches)."""
    dnl, inl, lsb = steps(currents)
    dnl_step = max(range(len(dnl)), key=lambda step: abs(dnl[step]))
    inl_code = max(range(len(inl)), key=lambda code: abs(inl[code]))
    return {"dnl_lsb": abs(dnl[dnl_step]), "inl_lsb": abs(inl[inl_code]), "lsb_na": lsb * 1e9,
            "dnl_code": dnl_step + 1, "inl_code": inl_code}


UNIT_AMPS = 4e-6 / 255
REPLICA_UNITS = 48
CODES = 256


def by_code(sweep):
    """Rows of a DC sweep that visits every code once, at the whole steps of its visit index from 0, in
    code order; the steps between visits and before visit 0 only lead Newton there and are not read."""
    columns = ["v-sweep", "v(code)", "i(vsense)", "v(vgate)", "i(vline)"]
    rows = [row for row in zip(*table(sweep, columns)) if row[0] > -0.5 and abs(row[0] - round(row[0])) < 1e-6]
    if [round(row[0]) for row in rows] != list(range(CODES)):
        raise MeasureError(f"the sweep's whole visits are not exactly 0 to {CODES - 1}")
    if any(abs(row[1] - round(row[1])) > 1e-3 for row in rows):
        raise MeasureError("a visit's code is not a whole number")
    rows.sort(key=lambda row: row[1])
    if [round(row[1]) for row in rows] != list(range(CODES)):
        raise MeasureError(f"the visits do not cover the codes 0 to {CODES - 1} once each")
    return rows


def running_line(rows):
    """Unit current from the line's current into the 48-unit replica at code 0 and 255, and the line's
    spread over all codes. The bias generator's zero-current state is a DC solution too and leaves the
    unit current near zero; a line that moved with the code would put its drift into the steps, and a
    point that ngspice took from its transient fallback still carries the loop's capacitor currents."""
    for code in (0, CODES - 1):
        unit = rows[code][4] / REPLICA_UNITS
        if not 0.5 < unit / UNIT_AMPS < 2:
            raise MeasureError(f"unit current {unit * 1e9:.4g} nA at code {code}: the gate line is not running")
    currents = [row[4] for row in rows]
    if max(currents) - min(currents) > 1e-3 * max(currents):
        raise MeasureError("the line current moved with the code: a point is not a DC solution")
    line = [row[3] for row in rows]
    spread = max(line) - min(line)
    if spread > 1e-4:
        raise MeasureError(f"gate line spread of {spread * 1e3:.3g} mV over the codes")
    return {"unit_na": rows[0][4] / REPLICA_UNITS * 1e9, "line_v": line[0], "line_spread_uv": spread * 1e6}


def dnl(values, sweep):
    """Linearity of the output current, each code a DC solution."""
    rows = by_code(sweep)
    return {**linearity([row[2] for row in rows]), **running_line(rows)}


def wakeup(values):
    final = number(values, "i_final")
    if final <= 0:
        raise MeasureError("no output current at the end")
    # the co-simulated logic draws nothing from vdd, so these are the analog blocks alone
    return {"error_2us_pct": abs(number(values, "i_2us") / final - 1) * 100,
            "analog_cal_uw": -number(values, "supply_cal") * supply_volts(values, "supply_volts") * 1e6,
            "analog_hold_ua": -number(values, "supply_hold") * 1e6,
            "analog_sleep_ua": -number(values, "supply_sleep") * 1e6}


def supply(values):
    middle = number(values, "i_mid")
    if middle <= 0:
        raise MeasureError("no output current at 1.2 V")
    shifts = [(number(values, name) / middle - 1) * 100 for name in ("i_low_supply", "i_high_supply")]
    return {"shift_pct": abs(worst(shifts))}


def power(values):
    vdd = number(values, "vdd_volts")
    if not 1.0 < vdd < 1.4:
        raise MeasureError(f"vdd_volts = {vdd} is off the supply range")
    return {"cal_power_uw": number(values, "i_cal") * vdd * 1e6, "hold_ua": number(values, "i_hold") * 1e6}


def ramp_errors(values):
    """Output errors, in %, that the two ramps' differences would leave after calibration."""
    span_ref = number(values, "t2_ref") - number(values, "t1_ref")
    span_dac = number(values, "t2_dac") - number(values, "t1_dac")
    if span_ref <= 0 or span_dac <= 0:
        raise MeasureError("a ramp does not fall between its two levels")
    # both spans cover 0.3 V of the 0.4 V swing, from 0.05 V below the supply
    ramp_time = span_ref * 0.4 / 0.3
    start_ref = number(values, "t1_ref") - span_ref * 0.05 / 0.3
    start_dac = number(values, "t1_dac") - span_dac * 0.05 / 0.3
    return {"ratio_error_pct": (span_dac / span_ref - 1) * 100,
            "residue_pct": (start_dac - start_ref) / ramp_time * 100,
            "injection_ref_mv": (number(values, "start_ref") - number(values, "held_ref")) * 1e3,
            "injection_dac_mv": (number(values, "start_dac") - number(values, "held_dac")) * 1e3}


def ramp_leakage(values):
    """Leakage off each ramp beyond its test current, as the output error it leaves: a ramp that leaks
    more falls faster, so extra leakage on ramp_dac reads as array current and the output comes out low."""
    return {"leak_pct": -(number(values, "leak_dac") / 2e-6 - number(values, "leak_ref") / 20e-6) * 100}


def table(text, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames: the header must name exactly these
    columns (a complex vector takes two), and every row must hold one finite number a column."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("empty data file")
    if lines[0] != list(columns):
        raise MeasureError(f"data columns {lines[0]}, expected {list(columns)}")
    rows = []
    for words in lines[1:]:
        if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"garbled data row: {' '.join(words)}")
        row = [float(word) for word in words]
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"data row not finite: {' '.join(words)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError("fewer than two data rows")
    if any(later <= earlier for earlier, later in zip((row[0] for row in rows), (row[0] for row in rows[1:]))):
        raise MeasureError(f"{columns[0]} does not rise from row to row")
    return [list(column) for column in zip(*rows)]


def last_outside(times, errors, bound, until):
    """The last time before `until` at which an error exceeds its bound; 0 if none does."""
    outside = [time for time, error in zip(times, errors) if time < until and error > bound]
    return outside[-1] if outside else 0.0


def startup(values, wave):
    """Start-up time: the last time the array current is outside 5% of its final value, counted from
    the end of the supply ramp (10 us) and from the pwr edge (1 us); final values over 18 to 20 us."""
    times, ramp, edge, vcas = table(wave, ["time", "i(vmeter_ramp)", "i(vmeter_edge)", "v(vcas_edge)"])
    if times[-1] < 20e-6:
        raise MeasureError(f"waveform ends at {times[-1]} s, before 20 us")
    final_ramp = number(values, "final_ramp")
    final_edge = number(values, "final_edge")
    vcas_final = number(values, "vcas_final_edge")
    if final_ramp <= 0 or final_edge <= 0:
        raise MeasureError("no array current at the end")
    settle_ramp = last_outside(times, [abs(value / final_ramp - 1) for value in ramp], 0.05, 20e-6)
    settle_edge = last_outside(times, [abs(value / final_edge - 1) for value in edge], 0.05, 20e-6)
    settle_vcas = last_outside(times, [abs(value - vcas_final) for value in vcas], 0.02, 20e-6)
    start_ramp_us = max(settle_ramp - 10e-6, 0) * 1e6
    start_edge_us = max(settle_edge - 1e-6, 0) * 1e6
    return {"start_us": max(start_ramp_us, start_edge_us),
            "start_ramp_us": start_ramp_us,
            "start_edge_us": start_edge_us,
            "vcas_start_us": max(settle_vcas - 1e-6, 0) * 1e6,
            "ibias_final_ua": final_edge * 1e6,
            "ibias_ramp_final_ua": final_ramp * 1e6,
            "start_node_mv": number(values, "start_node") * 1e3,
            "hold_supply_ua": (-number(values, "supply_hold") - final_edge) * 1e6,
            "off_supply_na": -number(values, "supply_off") * 1e9,
            "off_ibias_na": number(values, "ibias_off") * 1e9,
            "off_vcas_mv": number(values, "vcas_off") * 1e3}


def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and current injection ratios (Middlebrook's double injection)."""
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unwrap(phases):
    """Phase in degrees, continuous from the first point's principal value."""
    result = [phases[0]]
    for phase in phases[1:]:
        result.append(phase + 360 * round((result[-1] - phase) / 360))
    return result


def phase_margin(frequencies, loop):
    """Crossover and phase margin of a loop gain at its first fall through 0 dB, interpolated linearly
    in frequency between points as ngspice's meas does; the loop must be negative feedback (phase
    near 0) at the lowest frequency."""
    gains = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in loop]
    phases = unwrap([math.degrees(math.atan2(value.imag, value.real)) for value in loop])
    if abs(phases[0]) > 90:
        raise MeasureError(f"loop phase {phases[0]:.1f} deg at {frequencies[0]} Hz: not negative feedback")
    if gains[0] <= 0:
        raise MeasureError(f"loop gain {gains[0]:.1f} dB at {frequencies[0]} Hz: no crossover")
    for k in range(1, len(loop)):
        if gains[k] <= 0:
            fraction = gains[k - 1] / (gains[k - 1] - gains[k])
            crossover = frequencies[k - 1] + fraction * (frequencies[k] - frequencies[k - 1])
            phase = phases[k - 1] + fraction * (phases[k] - phases[k - 1])
            return {"loop_dc_gain_db": gains[0], "crossover_khz": crossover / 1e3, "phase_margin_deg": 180 + phase}
    raise MeasureError(f"loop gain stays above 0 dB up to {frequencies[-1]} Hz")


def stability(values, points):
    # a complex vector takes two columns, real and imaginary; the scale takes one
    columns = ["frequency", "ac1.v(amplifier_out)", "ac1.v(amplifier_out)",
               "ac1.v(mirror_gate)", "ac1.v(mirror_gate)", "i(vbreak)", "i(vbreak)"]
    frequencies, loop = injected_loop(table(points, columns))
    return {"ibias_op_ua": number(values, "ibias_op") * 1e6, **phase_margin(frequencies, loop)}


ARRAY_CASES = ("a64", "a255", "b64", "b255")


def injected_loop(data):
    """Frequencies and loop gain from a table of frequency, the driver's and the load's side of the
    break under voltage injection, and the current through the break under current injection."""
    frequencies = data[0]
    if min(frequencies) <= 0:
        raise MeasureError("frequency not positive")
    driver = [complex(re, im) for re, im in zip(data[1], data[2])]
    load = [complex(re, im) for re, im in zip(data[3], data[4])]
    current = [complex(re, im) for re, im in zip(data[5], data[6])]
    if any(value == 0 for value in load) or any(value == 1 for value in current):
        raise MeasureError("injection ratio undefined")
    return frequencies, [middlebrook(-out / into, ratio / (1 - ratio))
                         for out, into, ratio in zip(driver, load, current)]


def array_stability(values, read):
    """Phase margin of the array's output regulation, broken at booster_out, in each case (cascode A
    or B, code 64 or 255); the figure is the worst case."""
    columns = ["frequency", "booster_v", "booster_v", "drive_v", "drive_v", "i(vbreak)", "i(vbreak)"]
    results = {}
    for case in ARRAY_CASES:
        if number(values, f"out_current_{case}") <= 0:
            raise MeasureError(f"no output current in case {case}")
        loop = phase_margin(*injected_loop(table(read(f"array_loop_{case}.txt"), columns)))
        results[f"margin_{case}_deg"] = loop["phase_margin_deg"]
        results[f"crossover_{case}_mhz"] = loop["crossover_khz"] / 1e3
        results[f"loop_dc_{case}_db"] = loop["loop_dc_gain_db"]
    worst_margin = min(results[f"margin_{case}_deg"] for case in ARRAY_CASES)
    return {"phase_margin_deg": worst_margin, **results}


def settle_after(times, current, start, end, final, band):
    """Time from `start` until the current comes within `band` (relative) of `final` for good before
    `end`, interpolated between the last sample outside and the next; 0 if none is outside."""
    errors = [abs(value / final - 1) for value in current]
    window = [k for k, time in enumerate(times) if start <= time < end]
    outside = [k for k in window if errors[k] > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] >= end:
        raise MeasureError(f"current still off by {errors[last]:.2e} at {times[last]} s, the end of its window")
    fraction = (errors[last] - band) / (errors[last] - errors[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def array_settle(values, wave):
    """Output current settling to 0.1% of its final value: after each output step (the figure is the
    worse of the two) and after a segment switches off and on (apart: the code is fixed in hold)."""
    times, current = table(wave, ["time", "i(vsense)"])
    names = ("step_up_at", "step_down_at", "segment_off_at", "segment_on_at", "end_at")
    events = [number(values, name) for name in names]
    if any(later <= earlier for earlier, later in zip(events, events[1:])):
        raise MeasureError("event times do not rise")
    if times[0] > events[0] or times[-1] < events[-1]:
        raise MeasureError(f"waveform covers {times[0]} to {times[-1]} s, not the events")
    finals = [number(values, name) for name in ("final_high", "final_low", "final_off", "final_on")]
    if min(finals) <= 0:
        raise MeasureError("no output current at the end of a step")
    settle = [settle_after(times, current, start, end, final, 1e-3) * 1e9
              for start, end, final in zip(events, events[1:], finals)]
    return {"settle_ns": max(settle[:2]), "settle_up_ns": settle[0], "settle_down_ns": settle[1],
            "segment_off_ns": settle[2], "segment_on_ns": settle[3],
            "current_low_ua": finals[1] * 1e6, "output_shift_pct": (finals[0] / finals[1] - 1) * 100}


def bias_dc(values):
    middle = number(values, "ibias_mid")
    if middle <= 0:
        raise MeasureError("no array current")
    step = number(values, "vdd_high") - number(values, "vdd_low")
    if step <= 0:
        raise MeasureError("supply step does not rise")
    return {"ibias_ua": middle * 1e6,
            "line_pct_per_v": 100 * (number(values, "ibias_high") - number(values, "ibias_low")) / middle / step,
            "vcas_v": number(values, "vcas_mid"),
            "cascode_source_v": number(values, "source_mid"),
            "line_v": number(values, "line_mid"),
            "core_x_v": number(values, "core_x_mid"),
            "idd_hold_ua": number(values, "hold_mid") * 1e6,
            "idd_cal_ua": number(values, "cal_mid") * 1e6,
            "icmp_a_ua": number(values, "icmp_a_mid") * 1e6,
            "icmp_b_ua": number(values, "icmp_b_mid") * 1e6,
            "idd_off_na": number(values, "off_mid") * 1e9,
            "ibias_off_na": number(values, "ibias_off_mid") * 1e9}


def delay(values, edge, cross):
    """Output edge after the ramp crossing, in seconds; an edge before the crossing fails."""
    value = number(values, edge) - number(values, cross)
    if value <= 0:
        raise MeasureError(f"{edge} comes {-value} s before {cross}")
    return value


def slope(values, cross, upper):
    """Ramp slope in V/s over the last 0.1 V above vref, as the decks measure it."""
    span = number(values, cross) - number(values, upper)
    if span <= 0:
        raise MeasureError(f"ramp does not fall through vref between {upper} and {cross}")
    return 0.1 / span


def comparator_delay(values):
    slow = delay(values, "edge1", "cross1")
    fast = delay(values, "edge2", "cross2")
    swing = number(values, "vstart2") - number(values, "vend2")
    if swing <= 0:
        raise MeasureError("input does not fall over the charge window")
    return {"delay_ns": slow * 1e9,
            "delay_fast_ns": fast * 1e9,
            "delay_slope_ns": (slow - fast) * 1e9,
            "slope_slow_vus": slope(values, "cross1", "upper1") / 1e6,
            "slope_fast_vus": slope(values, "cross2", "upper2") / 1e6,
            "out_glitch_v": max(number(values, "out_before1"), number(values, "out_before2")),
            "cin_ff": -number(values, "charge2") / swing * 1e15,
            "idd_on_ua": -number(values, "on_avg") * 1e6,
            "idd_off_na": -number(values, "off_avg") * 1e9}


def offset_and_delay(values, path):
    """Static offset and delay of one path from a fast and a slow ramp. The crossing error is offset
    plus slope times a nearly constant delay, so the line through the two points meets zero slope
    at the offset."""
    fast = slope(values, f"cross_{path}1", f"upper_{path}1")
    slow = slope(values, f"cross_{path}2", f"upper_{path}2")
    if fast < 2 * slow:
        raise MeasureError(f"path {path}: the two ramp slopes are too close to extrapolate")
    # a large offset can put the slow ramp's edge before its crossing, so no sign is required here
    delay_fast = number(values, f"edge_{path}1") - number(values, f"cross_{path}1")
    error_fast = fast * delay_fast
    error_slow = slow * (number(values, f"edge_{path}2") - number(values, f"cross_{path}2"))
    offset = (fast * error_slow - slow * error_fast) / (fast - slow)
    return offset, delay_fast - offset / fast, fast


def comparator_paths(values):
    offset_a, delay_a, slope_a = offset_and_delay(values, "a")
    offset_b, _, _ = offset_and_delay(values, "b")
    skew = (number(values, "edge_b1") - number(values, "edge_a1")) - (number(values, "cross_b1") - number(values, "cross_a1"))
    return {"path_skew_ns": skew * 1e9,
            "offset_mv": offset_a * 1e3,
            "offset_b_mv": offset_b * 1e3,
            "offset_difference_mv": (offset_b - offset_a) * 1e3,
            "delay_a_ns": delay_a * 1e9,
            "slope_vus": slope_a / 1e6}


def arbiter(values):
    """Grants read 8 ns after each case's requests, high above 90% and low below 10% of the supply."""
    supply = supply_volts(values, "supply_start")

    def granted(winner, loser):
        return int(number(values, winner) / supply > 0.9 and number(values, loser) / supply < 0.1)

    both_peak = number(values, "both_peak") / supply
    # case a's ref request is half way up its 1 ns edge at 10.5 ns
    return {"grant_ref_first_1ns": granted("ref_a", "dac_a"),
            "grant_dac_first_1ns": granted("dac_b", "ref_b"),
            "grant_ref_first_50ps": granted("ref_c", "dac_c"),
            "grant_dac_first_50ps": granted("dac_d", "ref_d"),
            "one_grant_1ps": granted("ref_e", "dac_e") + granted("dac_e", "ref_e"),
            "both_granted": int(both_peak > 0.5),
            "both_peak_pct": both_peak * 100,
            "grant_delay_ns": (number(values, "grant_at") - 10.5e-9) * 1e9}


def logic_cosim(values):
    """Times from the enable edge, half way up at 413.5 ns, and the outputs read at 6.4 us."""
    supply = supply_volts(values, "supply_end")
    done = number(values, "done_at")
    return {"done_us": (done - 413.5e-9) * 1e6,
            "cal_start_us": (number(values, "cal_at") - 413.5e-9) * 1e6,
            "finish_to_done_ns": (done - number(values, "rounding_at")) * 1e9,
            **readout(values, "supply_end"),
            "powered": level(values, "pwr_end", supply)}


DATA = {"dnl": "dnl_codes.txt", "startup": "startup_wave.txt", "stability": "stability_loop.txt",
        "array_settle": "array_settle_wave.txt"}


def figures(kind, text, read=None):
    """Figures of one bench from its log; `read(name)` gives a data file that the deck wrote."""
    if kind == "calibrate":
        return calibrate(read_values(text), 2e-6)
    if kind == "recal":
        return recal(read_values(text), 2e-6)
    if kind in ("iref_open", "vref_stuck"):
        return stuck_input(read_values(text))
    if kind == "array_stability":
        if read is None:
            raise MeasureError("array_stability needs its data files array_loop_CASE.txt")
        return array_stability(read_values(text), read)
    if kind in DATA:
        if read is None:
            raise MeasureError(f"{kind} needs its data file {DATA[kind]}")
        return globals()[kind](read_values(text), read(DATA[kind]))
    if kind in ("wakeup", "supply", "power", "ramp_errors", "ramp_leakage", "bias_dc", "comparator_delay",
                "comparator_paths", "arbiter", "logic_cosim"):
        return globals()[kind](read_values(text))
    raise MeasureError(f"no measure named {kind}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: measure.py KIND (reads $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder, "run.log")
    if not log.is_file():
        print(f"{log} is missing", file=sys.stderr)
        return 1
    def read(name):
        path = Path(folder, name)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        return path.read_text(errors="replace")

    try:
        results = figures(arguments[0], log.read_text(errors="replace"), read)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
