import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def levels(code, fail=0, supply=1.2):
    """Raw end-of-run levels of the code bits and fail, code_0 the least significant."""
    values = {f"code_{bit}_end": supply * (code >> bit & 1) for bit in range(8)}
    return {"supply_end": supply, "fail_end": supply * fail, **values}


def test_calibrate_known_answer():
    text = log(i_low=2.02e-6, i_late=2.0e-6, i_high=1.99e-6, t_en=200e-9, t_done=8.2e-6, **levels(121))
    result = measure.figures("calibrate", text)
    assert result["error_pct"] == pytest.approx(1.0)
    assert result["done_us"] == pytest.approx(8.0)
    assert result["settle_pct"] == pytest.approx(1.0)


def test_calibrate_settle_sign():
    low = measure.figures("calibrate", log(i_low=1.98e-6, i_late=2.0e-6, i_high=2e-6, t_en=0, t_done=1e-6,
                                           **levels(0)))
    assert low["settle_pct"] == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_late=0, i_high=2e-6, t_en=0, t_done=1e-6, **levels(0)))


@pytest.mark.parametrize("low, high, expected", [(2.06e-6, 1.98e-6, 3.0), (1.98e-6, 2.06e-6, 3.0),
                                                 (1.9e-6, 2.02e-6, -5.0), (2.02e-6, 1.9e-6, -5.0)])
def test_calibrate_picks_worst_in_both_orders(low, high, expected):
    text = log(i_low=low, i_late=2e-6, i_high=high, t_en=0, t_done=1e-6, **levels(0))
    assert measure.figures("calibrate", text)["error_pct"] == pytest.approx(expected)


def test_calibrate_sign_is_kept():
    text = log(i_low=1.0e-6, i_late=1.0e-6, i_high=1.0e-6, t_en=0, t_done=1e-6, **levels(0))
    assert measure.figures("calibrate", text)["error_pct"] == pytest.approx(-50.0)


def test_calibrate_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_late=2e-6, t_en=0, t_done=1e-6))
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_high=2e-6, t_en=0, t_done=1e-6, **levels(0)))
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_late=2e-6, i_high="nan", t_en=0, t_done=1e-6))
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_late=2e-6, i_high="2e-6x", t_en=0, t_done=1e-6))
    with pytest.raises(measure.MeasureError):
        measure.figures("calibrate", log(i_low=2e-6, i_late=2e-6, i_high=2e-6, t_en=1e-6, t_done=0.5e-6))


UNIT = 10e-9
LINE = 48 * 4e-6 / 255


def gray_code(visit):
    """The code at a whole visit: the segment count in steps of 8, the binary bits in reflected Gray order."""
    return visit // 8 * 8 + (visit ^ visit >> 1) % 8


def sweep(steps, line=(LINE, LINE), line_volts=(0.25, 0.25), skip=(), repeat=None, between=3e-6):
    """A dnl_codes.txt: steps[k] is the step into code k in units (1.0 elsewhere); the line current and
    voltage are given at code 0 and 255 and interpolated between. Rows between whole visits and before
    visit 0 carry a wild current that the measure must not read."""
    levels, current = [], 0.0
    for code in range(256):
        if code:
            current += steps.get(code, 1.0) * UNIT
        levels.append(current)
    rows = ["v-sweep v(code) i(vsense) v(vgate) i(vline)", f"-1 -8 {between} 0.1 1e-12"]
    for visit in range(256):
        if visit in skip:
            continue
        code = repeat if visit == 255 and repeat is not None else gray_code(visit)
        volts = line_volts[0] + (line_volts[1] - line_volts[0]) * code / 255
        amps = line[0] + (line[1] - line[0]) * code / 255
        rows.append(f"{visit} {code} {levels[code]:.12e} {volts:.9f} {amps:.6e}")
        if visit < 255:
            rows.append(f"{visit + 0.5} {code + 0.5} {between} 0.1 1e-12")
    return "\n".join(rows) + "\n"


def dnl_of(data):
    return measure.figures("dnl", "", {"dnl_codes.txt": data}.__getitem__)


def test_dnl_known_answer():
    # end-point LSB is (255 + 0.5) / 255 of a unit, so the wide step is 1.5 / 1.00196 - 1 LSB
    result = dnl_of(sweep({100: 1.5}))
    assert result["dnl_lsb"] == pytest.approx(1.5 / (255.5 / 255) - 1, rel=1e-6)
    assert result["dnl_code"] == 100
    assert result["lsb_na"] == pytest.approx(10 * 255.5 / 255, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(100.5 * 255 / 255.5 - 100, rel=1e-6)
    assert result["inl_code"] == 100


def test_dnl_narrow_step():
    result = dnl_of(sweep({128: 0.2}))
    assert result["dnl_lsb"] == pytest.approx(1 - 0.2 / (254.2 / 255), rel=1e-6)
    assert result["dnl_code"] == 128


@pytest.mark.parametrize("steps, code", [({50: 1.6, 200: 0.3}, 200), ({50: 0.3, 200: 1.6}, 50),
                                         ({50: 1.75, 200: 0.3}, 50), ({50: 0.3, 200: 1.75}, 200)])
def test_dnl_picks_the_worst_step_in_both_orders(steps, code):
    lsb = (255 + sum(step - 1 for step in steps.values())) / 255
    result = dnl_of(sweep(steps))
    assert result["dnl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(abs(steps[code] / lsb - 1), rel=1e-6)


def test_dnl_reads_only_whole_visits_from_zero():
    assert dnl_of(sweep({}, between=1.0))["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_dnl_missing_repeated_or_broken_codes_fail():
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}, skip=(77,)))
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}, repeat=3))
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}).replace("\n5 7 ", "\n5 7.2 "))


def test_dnl_falling_output_fails():
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({code: -1.0 for code in range(1, 256)}))


def test_dnl_line_figures():
    result = dnl_of(sweep({}, line=(48 * 12e-9, 48 * 12e-9), line_volts=(0.27, 0.27002)))
    assert result["unit_na"] == pytest.approx(12.0, rel=1e-6)
    assert result["line_v"] == pytest.approx(0.27)
    assert result["line_spread_uv"] == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("line", [(1e-12, LINE), (LINE, 1e-12), (LINE, 0), (2.1 * LINE, 2.1 * LINE),
                                  (0.45 * LINE, 0.45 * LINE), (-LINE, -LINE), (LINE, 1.01 * LINE),
                                  (1.01 * LINE, LINE)])
def test_dnl_line_not_running_fails(line):
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}, line=line))


@pytest.mark.parametrize("volts", [(0.25, 0.2502), (0.2502, 0.25)])
def test_dnl_line_that_moves_with_the_code_fails(volts):
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}, line_volts=volts))


def test_dnl_garbled_or_missing_input_fails():
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}).replace("i(vsense)", "i(vout)"))
    with pytest.raises(measure.MeasureError):
        dnl_of(sweep({}) + "255.5 abc 1e-6 0.25 1e-6\n")
    rows = sweep({}).split("\n")
    row = next(k for k, text in enumerate(rows) if text.startswith("200 "))
    rows[row] = " ".join(rows[row].split()[:2] + ["nan"] + rows[row].split()[3:])
    with pytest.raises(measure.MeasureError):
        dnl_of("\n".join(rows))
    with pytest.raises(measure.MeasureError):
        dnl_of("")
    with pytest.raises(measure.MeasureError):
        measure.figures("dnl", "")


def test_wakeup_known_answer():
    supplies = {"supply_hold": -1.5e-6, "supply_sleep": -1.2e-6, "supply_cal": -40e-6, "supply_volts": 1.2}
    low = measure.figures("wakeup", log(i_2us=1.94e-6, i_final=2.0e-6, **supplies))
    assert low["error_2us_pct"] == pytest.approx(3.0)
    assert low["analog_hold_ua"] == pytest.approx(1.5)
    assert low["analog_sleep_ua"] == pytest.approx(1.2)
    assert low["analog_cal_uw"] == pytest.approx(48.0)
    high = measure.figures("wakeup", log(i_2us=2.06e-6, i_final=2.0e-6, **supplies))
    assert high["error_2us_pct"] == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.figures("wakeup", log(i_2us=2.06e-6, i_final=2.0e-6, supply_hold=-1.5e-6))


@pytest.mark.parametrize("low, high", [(1.98e-6, 2.03e-6), (2.03e-6, 1.98e-6)])
def test_supply_picks_worst_in_both_orders(low, high):
    text = log(i_mid=2.0e-6, i_low_supply=low, i_high_supply=high)
    assert measure.figures("supply", text)["shift_pct"] == pytest.approx(1.5)


def test_power_known_answer():
    result = measure.figures("power", log(vdd_volts=1.2, i_cal=50e-6, i_hold=2e-6))
    assert result["cal_power_uw"] == pytest.approx(60.0)
    assert result["hold_ua"] == pytest.approx(2.0)


def test_power_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("power", log(vdd_volts=1.2, i_cal=50e-6))
    with pytest.raises(measure.MeasureError):
        measure.figures("power", log(vdd_volts=12, i_cal=50e-6, i_hold=2e-6))


def test_unknown_kind_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("noise", "")


def test_main_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["calibrate"]) == 2


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(i_low=2.0e-6, i_late=2.0e-6, i_high=2.04e-6, t_en=0, t_done=5e-6, **levels(7)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 0
    assert "error_pct = 2" in capsys.readouterr().out


def ramp_log(span_ref=300e-9, span_dac=300e-9, lead=0.0):
    return log(t1_ref=650e-9, t2_ref=650e-9 + span_ref, t1_dac=650e-9 + lead, t2_dac=650e-9 + lead + span_dac,
               held_ref=1.2, held_dac=1.2, start_ref=1.199, start_dac=1.198)


def test_ramp_errors_known_answers():
    result = measure.figures("ramp_errors", ramp_log(span_dac=303e-9))
    assert result["ratio_error_pct"] == pytest.approx(1.0)
    assert result["residue_pct"] == pytest.approx(0.0 + (300e-9 - 303e-9) * 0.05 / 0.3 / 400e-9 * 100)
    assert result["injection_ref_mv"] == pytest.approx(-1.0)
    assert result["injection_dac_mv"] == pytest.approx(-2.0)


def test_ramp_errors_signs():
    # a dac ramp that starts late reads as a small array current, so the output comes out high
    assert measure.figures("ramp_errors", ramp_log(lead=4e-9))["residue_pct"] == pytest.approx(1.0)
    assert measure.figures("ramp_errors", ramp_log(lead=-4e-9))["residue_pct"] == pytest.approx(-1.0)


def test_ramp_leakage_signs_and_scale():
    # a dac ramp that leaks more reads as a large array current, so the output comes out low
    assert measure.figures("ramp_leakage", log(leak_ref=0, leak_dac=20e-9))["leak_pct"] == pytest.approx(-1.0)
    assert measure.figures("ramp_leakage", log(leak_ref=200e-9, leak_dac=0))["leak_pct"] == pytest.approx(1.0)
    assert measure.figures("ramp_leakage", log(leak_ref=200e-9, leak_dac=20e-9))["leak_pct"] == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.figures("ramp_leakage", log(leak_ref=200e-9))


def test_ramp_errors_missing_or_reversed_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("ramp_errors", ramp_log(span_ref=-1e-9))
    text = "\n".join(line for line in ramp_log().split("\n") if not line.startswith("held_dac"))
    with pytest.raises(measure.MeasureError):
        measure.figures("ramp_errors", text)


def test_meas_lines_with_their_window_are_read():
    text = "t_en                =   2.00500e-07\nt_done = 8.2e-06\n" \
           "i_low               =  2.02e-06 from=  1.04e-05 to=  1.09e-05\ni_high = 1.99e-06 from= 1.18e-05 to= 1.23e-05\n" \
           "i_late = 2.0e-06 from= 1.34e-05 to= 1.35e-05\n" \
           + log(**levels(0))
    result = measure.figures("calibrate", text)
    assert result["error_pct"] == pytest.approx(1.0)
    assert result["done_us"] == pytest.approx(7.9995)


@pytest.mark.parametrize("code", [1, 128, 103, 121])
def test_calibrate_reads_the_code_least_bit_first(code):
    text = log(i_low=2e-6, i_late=2e-6, i_high=2e-6, t_en=0, t_done=1e-6, **levels(code, fail=1, supply=1.08))
    result = measure.figures("calibrate", text)
    assert result["code"] == code
    assert result["fail"] == 1


def test_readout_undecided_missing_or_off_supply_fails():
    base = dict(i_low=2e-6, i_late=2e-6, i_high=2e-6, t_en=0, t_done=1e-6)
    undecided = {**levels(5), "code_2_end": 0.6}
    missing = {name: value for name, value in levels(5).items() if name != "code_7_end"}
    for values in (undecided, missing, levels(5, supply=0.5)):
        with pytest.raises(measure.MeasureError):
            measure.figures("calibrate", log(**base, **values))


def test_iref_open_flags():
    result = measure.figures("iref_open", log(supply_end=1.32, done_end=1.32, fail_end=1.31))
    assert result == {"done_flag": 1, "fail": 1}
    result = measure.figures("iref_open", log(supply_end=1.2, done_end=1.2, fail_end=0.001))
    assert result == {"done_flag": 1, "fail": 0}
    with pytest.raises(measure.MeasureError):
        measure.figures("iref_open", log(supply_end=1.2, done_end=1.2))


def startup_wave(ramp_settles=10.4, edge_settles=2.2, vcas_settles=3.0, end=26.0):
    """Currents at 0 until they settle to 1 uA; both drop to 0 with pwr at 20 us, which must not count."""
    rows = ["time i(vmeter_ramp) i(vmeter_edge) v(vcas_edge)"]
    for step in range(int(round(end * 10)) + 1):
        time = step / 10
        on = time < 20
        ramp = 1e-6 if on and time > ramp_settles else 0.0
        edge = 1e-6 if on and time > edge_settles else 0.0
        vcas = 0.55 if on and time > vcas_settles else 0.0
        rows.append(f"{time * 1e-6:.12e} {ramp:.12e} {edge:.12e} {vcas:.12e}")
    return "\n".join(rows)


STARTUP = dict(final_ramp=1e-6, final_edge=1e-6, vcas_final_edge=0.55, start_node=2e-5, supply_hold=-1.5e-6,
               supply_off=-4e-10, ibias_off=2e-15, vcas_off=1e-7)


def startup(wave, **changes):
    return measure.figures("startup", log(**{**STARTUP, **changes}), {"startup_wave.txt": wave}.__getitem__)


@pytest.mark.parametrize("ramp, edge, expected", [(10.4, 2.2, 1.2), (11.9, 2.2, 1.9)])
def test_startup_known_answer_and_worst_of_both(ramp, edge, expected):
    result = startup(startup_wave(ramp_settles=ramp, edge_settles=edge))
    assert result["start_us"] == pytest.approx(expected)
    assert result["start_ramp_us"] == pytest.approx(ramp - 10)
    assert result["start_edge_us"] == pytest.approx(edge - 1)
    assert result["vcas_start_us"] == pytest.approx(2.0)
    assert result["hold_supply_ua"] == pytest.approx(0.5)
    assert result["off_supply_na"] == pytest.approx(0.4)
    assert result["ibias_final_ua"] == pytest.approx(1.0)


def test_startup_missing_short_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("startup", log(**STARTUP))
    with pytest.raises(measure.MeasureError):
        startup(startup_wave(end=19.0))
    with pytest.raises(measure.MeasureError):
        startup(startup_wave(), final_edge=0)
    with pytest.raises(measure.MeasureError):
        startup(startup_wave().replace("1.000000000000e-06", "nan", 1))
    with pytest.raises(measure.MeasureError):
        startup(startup_wave().replace("v(vcas_edge)", "v(vcas_ramp)"))
    with pytest.raises(measure.MeasureError):
        startup("")


FREQUENCIES = [100 * 10 ** (k / 40) for k in range(241)]


def two_pole(gain, first, second=math.inf):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in FREQUENCIES]


def test_phase_margin_two_poles_by_hand():
    # crossover placed on the second pole: |T| = 1 there, phase -atan(1000) - 45 deg
    loop = two_pole(math.sqrt(2) * math.sqrt(1 + 1e6), 1e3, 1e6)
    result = measure.phase_margin(FREQUENCIES, loop)
    assert result["crossover_khz"] == pytest.approx(1000, rel=5e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(1000)) - 45, abs=0.05)


def test_phase_margin_one_pole_by_hand():
    result = measure.phase_margin(FREQUENCIES, two_pole(100, 1e3))
    assert result["loop_dc_gain_db"] == pytest.approx(20 * math.log10(100 / abs(1 + 0.1j)))
    assert result["crossover_khz"] == pytest.approx(math.sqrt(100 ** 2 - 1), rel=5e-3)
    assert result["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.05)


def test_phase_margin_positive_feedback_or_no_crossover_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCIES, [-value for value in two_pole(1000, 1e3, 1e6)])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCIES, two_pole(0.5, 1e3))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCIES, two_pole(1e9, 1e3, 1e9))


def test_middlebrook_recovers_the_loop_gain():
    # injection ratios with a finite impedance ratio a at the break (Middlebrook, 1975)
    for loop in (50 - 20j, -0.3 + 0.8j, 3.0):
        for ratio in (0.3 + 0.1j, 4.0):
            voltage = loop + ratio * (loop + 1)
            current = loop + (loop + 1) / ratio
            assert measure.middlebrook(voltage, current) == pytest.approx(loop)


def injection_rows(header, loop, ratio):
    """Data rows for a given loop gain under double injection: load side at 1, driver side and
    break current to match."""
    rows = [header]
    for frequency, value in zip(FREQUENCIES, loop):
        voltage = value + ratio * (value + 1)
        current = value + (value + 1) / ratio
        driver = -voltage
        flow = current / (1 + current)
        rows.append(f"{frequency:.12e} {driver.real:.12e} {driver.imag:.12e} 1 0 {flow.real:.12e} {flow.imag:.12e}")
    return "\n".join(rows)


def loop_file(loop, ratio=0.3 + 0.1j, header="frequency"):
    """The bias generator deck's data file for a given loop gain."""
    return injection_rows(f"{header} ac1.v(amplifier_out) ac1.v(amplifier_out) ac1.v(mirror_gate) ac1.v(mirror_gate)"
                          " i(vbreak) i(vbreak)", loop, ratio)


def test_stability_from_the_injection_data():
    text = loop_file(two_pole(math.sqrt(2) * math.sqrt(1 + 1e6), 1e3, 1e6))
    result = measure.figures("stability", log(ibias_op=7.8e-7), {"stability_loop.txt": text}.__getitem__)
    assert result["phase_margin_deg"] == pytest.approx(45.057, abs=0.05)
    assert result["ibias_op_ua"] == pytest.approx(0.78)
    with pytest.raises(measure.MeasureError):
        measure.figures("stability", log(ibias_op=7.8e-7), {"stability_loop.txt": text.replace("frequency", "time")}.__getitem__)
    with pytest.raises(measure.MeasureError):
        measure.figures("stability", log(), {"stability_loop.txt": text}.__getitem__)


BIAS = dict(ibias_mid=1e-6, ibias_low=0.99e-6, ibias_high=1.01e-6, vdd_low=1.08, vdd_high=1.32, vcas_mid=0.56,
            source_mid=0.22, line_mid=0.2, core_x_mid=0.48, hold_mid=3e-7, cal_mid=1.4e-6, icmp_a_mid=1e-6,
            icmp_b_mid=0.98e-6, off_mid=6e-10, ibias_off_mid=-7e-14)


def test_bias_dc_known_answer_and_sign():
    result = measure.figures("bias_dc", log(**BIAS))
    assert result["line_pct_per_v"] == pytest.approx(100 * 0.02 / 0.24)
    assert result["idd_hold_ua"] == pytest.approx(0.3)
    assert result["idd_off_na"] == pytest.approx(0.6)
    assert result["icmp_b_ua"] == pytest.approx(0.98)
    falling = measure.figures("bias_dc", log(**{**BIAS, "ibias_low": 1.01e-6, "ibias_high": 0.99e-6}))
    assert falling["line_pct_per_v"] == pytest.approx(-100 * 0.02 / 0.24)


def test_bias_dc_missing_or_reversed_step_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("bias_dc", log(**{name: value for name, value in BIAS.items() if name != "off_mid"}))
    with pytest.raises(measure.MeasureError):
        measure.figures("bias_dc", log(**{**BIAS, "vdd_low": 1.32, "vdd_high": 1.08}))


COMPARATOR = dict(cross1=1.0e-6, edge1=1.012e-6, cross2=1.7e-6, edge2=1.711e-6, upper1=0.875e-6,
                  upper2=1.7e-6 - 0.1 / 1.2e6, out_before1=0.001, out_before2=0.003, start2=1.36e-6,
                  end2=1.72e-6, charge2=-12e-15, vstart2=1.18, vend2=0.75, on_avg=-8.8e-6, off_avg=-5e-9)


def test_comparator_delay_known_answer():
    result = measure.figures("comparator_delay", log(**COMPARATOR))
    assert result["delay_ns"] == pytest.approx(12.0)
    assert result["delay_fast_ns"] == pytest.approx(11.0)
    assert result["delay_slope_ns"] == pytest.approx(1.0)
    assert result["slope_slow_vus"] == pytest.approx(0.8)
    assert result["slope_fast_vus"] == pytest.approx(1.2)
    assert result["cin_ff"] == pytest.approx(12 / 0.43)
    assert result["idd_on_ua"] == pytest.approx(8.8)
    assert result["idd_off_na"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(0.001, 0.003), (0.003, 0.001)])
def test_comparator_glitch_picks_worst_in_both_orders(first, second):
    result = measure.figures("comparator_delay", log(**{**COMPARATOR, "out_before1": first, "out_before2": second}))
    assert result["out_glitch_v"] == pytest.approx(0.003)


def test_comparator_delay_edge_before_crossing_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("comparator_delay", log(**{**COMPARATOR, "edge1": 0.99e-6}))
    with pytest.raises(measure.MeasureError):
        measure.figures("comparator_delay", log(**{name: value for name, value in COMPARATOR.items() if name != "charge2"}))


def path_values(path, offset, delay, start):
    """A path that trips when the ramp is `offset` below vref, `delay` later; ramps of 1 and 0.1 V/us."""
    values = {}
    for step, slope, cross in ((1, 1e6, start), (2, 0.1e6, start + 3.3e-6)):
        values[f"cross_{path}{step}"] = cross
        values[f"upper_{path}{step}"] = cross - 0.1 / slope
        values[f"edge_{path}{step}"] = cross + offset / slope + delay
    return values


def test_comparator_paths_offset_and_delay_by_model():
    values = {**path_values("a", 0.5e-3, 12e-9, 0.884e-6), **path_values("b", -0.3e-3, 12.2e-9, 0.885e-6)}
    result = measure.figures("comparator_paths", log(**values))
    assert result["offset_mv"] == pytest.approx(0.5)
    assert result["offset_b_mv"] == pytest.approx(-0.3)
    assert result["offset_difference_mv"] == pytest.approx(-0.8)
    assert result["delay_a_ns"] == pytest.approx(12.0)
    assert result["slope_vus"] == pytest.approx(1.0)
    # b trips 0.8 mV later at 1 V/us and its delay is 0.2 ns longer
    assert result["path_skew_ns"] == pytest.approx(-0.8 + 0.2)


def test_comparator_paths_skew_sign_in_both_orders():
    a = path_values("a", 0.0, 12e-9, 0.884e-6)
    b = path_values("b", 0.0, 12.5e-9, 0.884e-6)
    assert measure.figures("comparator_paths", log(**a, **b))["path_skew_ns"] == pytest.approx(0.5)
    swapped = {**path_values("a", 0.0, 12.5e-9, 0.884e-6), **path_values("b", 0.0, 12e-9, 0.884e-6)}
    assert measure.figures("comparator_paths", log(**swapped))["path_skew_ns"] == pytest.approx(-0.5)


def test_comparator_paths_equal_slopes_or_missing_fails():
    values = {**path_values("a", 0.0, 12e-9, 0.884e-6), **path_values("b", 0.0, 12e-9, 0.884e-6)}
    same = {**values, "upper_a2": values["cross_a2"] - 0.1e-6}
    with pytest.raises(measure.MeasureError):
        measure.figures("comparator_paths", log(**same))
    with pytest.raises(measure.MeasureError):
        measure.figures("comparator_paths", log(**{name: value for name, value in values.items() if name != "edge_b2"}))


def arbiter_values(supply=1.2, **changes):
    high, low = supply, 1e-7
    values = dict(supply_start=supply, both_peak=1e-4, grant_at=10.9e-9, ref_a=high, dac_a=low, ref_b=low, dac_b=high,
                  ref_c=high, dac_c=low, ref_d=low, dac_d=high, ref_e=high, dac_e=low)
    return log(**{**values, **changes})


def test_arbiter_clean_grants():
    result = measure.figures("arbiter", arbiter_values())
    assert result["grant_ref_first_50ps"] == 1 and result["grant_dac_first_50ps"] == 1
    assert result["grant_ref_first_1ns"] == 1 and result["grant_dac_first_1ns"] == 1
    assert result["one_grant_1ps"] == 1 and result["both_granted"] == 0
    assert result["grant_delay_ns"] == pytest.approx(0.4)
    assert result["both_peak_pct"] == pytest.approx(1e-4 / 1.2 * 100)


def test_arbiter_wrong_grant_both_orders_and_overlap():
    assert measure.figures("arbiter", arbiter_values(ref_c=1e-7, dac_c=1.2))["grant_ref_first_50ps"] == 0
    assert measure.figures("arbiter", arbiter_values(ref_d=1.2, dac_d=1e-7))["grant_dac_first_50ps"] == 0
    assert measure.figures("arbiter", arbiter_values(ref_e=1e-7, dac_e=1.2))["one_grant_1ps"] == 1
    assert measure.figures("arbiter", arbiter_values(ref_e=1.2, dac_e=1.2))["one_grant_1ps"] == 0
    assert measure.figures("arbiter", arbiter_values(both_peak=0.7))["both_granted"] == 1


def test_arbiter_reads_grants_against_the_supply():
    # 1.0 V is a clean grant on a 1.08 V supply, not on 1.2 V
    assert measure.figures("arbiter", arbiter_values(supply=1.08, ref_c=1.0))["grant_ref_first_50ps"] == 1
    assert measure.figures("arbiter", arbiter_values(supply=1.2, ref_c=1.0))["grant_ref_first_50ps"] == 0
    with pytest.raises(measure.MeasureError):
        measure.figures("arbiter", arbiter_values().replace("supply_start", "supply"))


def test_logic_cosim_known_answer():
    text = log(done_at=4.9135e-6, cal_at=0.5635e-6, rounding_at=4.8135e-6, pwr_end=0, **levels(103))
    result = measure.figures("logic_cosim", text)
    assert result["code"] == 103 and result["fail"] == 0 and result["powered"] == 0
    assert result["done_us"] == pytest.approx(4.5)
    assert result["cal_start_us"] == pytest.approx(0.15)
    assert result["finish_to_done_ns"] == pytest.approx(100)
    with pytest.raises(measure.MeasureError):
        measure.figures("logic_cosim", text.replace("rounding_at", "rounding"))


def test_main_reads_the_data_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(**STARTUP))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 1
    (tmp_path / "startup_wave.txt").write_text(startup_wave())
    assert measure.main(["startup"]) == 0
    assert "start_us = 1.2" in capsys.readouterr().out


def array_loop_file(loop, ratio=0.3 + 0.1j):
    """The array deck's data file for a given loop gain."""
    return injection_rows("frequency booster_v booster_v drive_v drive_v i(vbreak) i(vbreak)", loop, ratio)


ARRAY_OPS = {f"out_current_{case}": 1e-6 for case in measure.ARRAY_CASES}
MARGIN_45 = 180 - math.degrees(math.atan(1000)) - 45
MARGIN_90 = 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1)))


def array_files(worst):
    files = {f"array_loop_{case}.txt": array_loop_file(two_pole(100, 1e3)) for case in measure.ARRAY_CASES}
    files[f"array_loop_{worst}.txt"] = array_loop_file(two_pole(math.sqrt(2) * math.sqrt(1 + 1e6), 1e3, 1e6))
    return files


def reader(files):
    def read(name):
        if name not in files:
            raise measure.MeasureError(f"{name} is missing")
        return files[name]
    return read


@pytest.mark.parametrize("worst", ["a64", "b255"])
def test_array_stability_by_hand_picks_worst_case(worst):
    result = measure.figures("array_stability", log(**ARRAY_OPS), reader(array_files(worst)))
    assert result["phase_margin_deg"] == pytest.approx(MARGIN_45, abs=0.05)
    assert result[f"margin_{worst}_deg"] == pytest.approx(MARGIN_45, abs=0.05)
    assert result[f"crossover_{worst}_mhz"] == pytest.approx(1.0, rel=5e-3)
    other = "a255" if worst == "a64" else "b64"
    assert result[f"margin_{other}_deg"] == pytest.approx(MARGIN_90, abs=0.05)


def test_array_stability_missing_garbled_or_dead_fails():
    files = array_files("a64")
    with pytest.raises(measure.MeasureError):
        measure.figures("array_stability", log(**ARRAY_OPS),
                        reader({name: text for name, text in files.items() if "b64" not in name}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_stability", log(**ARRAY_OPS),
                        reader({**files, "array_loop_a255.txt": files["array_loop_a255.txt"].replace("drive_v", "x")}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_stability", log(**{**ARRAY_OPS, "out_current_b255": -1e-9}), reader(files))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_stability", log(out_current_a64=1e-6), reader(files))


SETTLE_EVENTS = dict(step_up_at=0.3e-6, step_down_at=0.8e-6, segment_off_at=1.3e-6, segment_on_at=2.3e-6,
                     end_at=3.3e-6)
SETTLE_FINALS = dict(final_high=2.11e-6, final_low=2.10e-6, final_off=1.97e-6, final_on=2.10e-6)


def settle_wave(taus, start_error=0.1, step=0.5e-9):
    """Each window's current off its final by start_error, decaying with its own time constant."""
    starts = list(SETTLE_EVENTS.values())
    finals = list(SETTLE_FINALS.values())
    rows = ["time i(vsense)"]
    for k in range(int(starts[-1] / step) + 1):
        time = k * step
        current = finals[-1]
        for start, end, final, tau in zip(starts, starts[1:], finals, taus):
            if start <= time < end:
                current = final * (1 + start_error * math.exp(-(time - start) / tau))
        if time < starts[0]:
            current = finals[1]
        rows.append(f"{time:.12e} {current:.12e}")
    return "\n".join(rows)


@pytest.mark.parametrize("up, down", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_array_settle_known_answer_worse_of_both_steps(up, down):
    # 10% off decaying to 0.1% takes tau ln(100)
    wave = settle_wave([up, down, 100e-9, 50e-9])
    result = measure.figures("array_settle", log(**SETTLE_EVENTS, **SETTLE_FINALS),
                             reader({"array_settle_wave.txt": wave}))
    assert result["settle_ns"] == pytest.approx(20 * math.log(100), rel=1e-3)
    assert result["settle_up_ns"] == pytest.approx(up * 1e9 * math.log(100), rel=1e-3)
    assert result["segment_off_ns"] == pytest.approx(100 * math.log(100), rel=1e-3)
    assert result["segment_on_ns"] == pytest.approx(50 * math.log(100), rel=1e-3)
    assert result["output_shift_pct"] == pytest.approx(100 * (2.11 / 2.10 - 1))


def test_array_settle_unsettled_missing_or_garbled_fails():
    good = settle_wave([10e-9, 20e-9, 100e-9, 50e-9])
    values = log(**SETTLE_EVENTS, **SETTLE_FINALS)
    with pytest.raises(measure.MeasureError):
        measure.figures("array_settle", values,
                        reader({"array_settle_wave.txt": settle_wave([10e-9, 200e-9, 100e-9, 50e-9])}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_settle", log(**SETTLE_EVENTS, final_high=2.11e-6),
                        reader({"array_settle_wave.txt": good}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_settle", log(**{**SETTLE_EVENTS, "step_down_at": 0.2e-6}, **SETTLE_FINALS),
                        reader({"array_settle_wave.txt": good}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_settle", values,
                        reader({"array_settle_wave.txt": good.replace("i(vsense)", "i(vmeter)")}))
    with pytest.raises(measure.MeasureError):
        measure.figures("array_settle", values, reader({}))


def test_vref_stuck_flags():
    assert measure.figures("vref_stuck", log(supply_end=1.08, done_end=1.08, fail_end=1.07))["fail"] == 1
    assert measure.figures("vref_stuck", log(supply_end=1.08, done_end=1.08, fail_end=0.0))["fail"] == 0
    with pytest.raises(measure.MeasureError):
        measure.figures("vref_stuck", log(supply_end=1.2, done_end=1.2, fail_end=0.6))


def recal_log(first=2.0e-6, second=2.04e-6, t_recal=12e-6, t_done=20e-6):
    return log(i_first=first, i_done=second, t_first=9e-6, t_recal=t_recal, t_done=t_done, **levels(121))


def test_recal_known_answer_and_sign():
    result = measure.figures("recal", recal_log())
    assert result["error_pct"] == pytest.approx(2.0)
    assert result["first_error_pct"] == pytest.approx(0.0)
    assert result["code"] == 121
    assert measure.figures("recal", recal_log(first=2.04e-6, second=1.9e-6))["error_pct"] == pytest.approx(-5.0)


def test_recal_missing_or_reversed_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("recal", recal_log(t_done=11e-6))
    with pytest.raises(measure.MeasureError):
        measure.figures("recal", recal_log(second="nan"))
    text = "\n".join(line for line in recal_log().split("\n") if not line.startswith("i_done"))
    with pytest.raises(measure.MeasureError):
        measure.figures("recal", text)
