import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def values(**entries):
    return measure.read_values(log(**entries))


UNIT = 16e-9


def array_values(**changes):
    entries = dict(b_0=1e-12, b_255=1e-12 + 255 * UNIT, b_128=128 * UNIT, b_128_again=128 * UNIT,
                   b_128_rnd=128.5 * UNIT, a_128=128 * UNIT * 1.002)
    entries.update(changes)
    return values(**entries)


def test_array_known_answer():
    result = model.array(array_values())
    assert result["i_unit"] == pytest.approx(UNIT)
    assert result["i_zero"] == pytest.approx(1e-12)
    assert result["rnd_ratio"] == pytest.approx(0.5)
    assert result["out_ratio"] == pytest.approx(1.002)


def test_array_swapped_ends_or_moved_point_fails():
    with pytest.raises(measure.MeasureError):
        model.array(array_values(b_0=255 * UNIT, b_255=1e-12))
    with pytest.raises(measure.MeasureError):
        model.array(array_values(b_128_again=127 * UNIT))
    with pytest.raises(measure.MeasureError):
        model.array(array_values(b_128_rnd=127.5 * UNIT))


def test_array_missing_or_garbled_fails():
    entries = array_values()
    del entries["a_128"]
    with pytest.raises(measure.MeasureError):
        model.array(entries)
    with pytest.raises(measure.MeasureError):
        model.array(array_values(b_255="nan"))
    with pytest.raises(measure.MeasureError):
        model.array(array_values(b_128="2.0e-06x"))


def test_leakage_known_answer():
    result = model.leakage(values(iref_low=20e-6, iref_high=22e-6, ref_low=0.999 * 20e-6 + 5e-9,
                                  ref_high=0.999 * 22e-6 + 5e-9, dac_low=-2e-11))
    assert result["ref_ratio"] == pytest.approx(0.999)
    assert result["i_leak_ref"] == pytest.approx(5e-9, rel=1e-6)
    assert result["i_leak_dac"] == pytest.approx(-2e-11)


def test_leakage_reversed_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        model.leakage(values(iref_low=22e-6, iref_high=20e-6, ref_low=22e-6, ref_high=20e-6, dac_low=0))
    with pytest.raises(measure.MeasureError):
        model.leakage(values(iref_low=20e-6, iref_high=22e-6, ref_low=20e-6, dac_low=0))


def ramp_values(c_ref=20e-12, c_dac=2e-12, start_ref=0.002, start_dac=0.001, current_ref=20e-6, current_dac=2e-6):
    """A linear ramp of each capacitance released at 0.6 us from start below the supply, and at
    1.6 us with 20 and 2 uA more, as model_ramps prints its times."""
    entries = dict(release_a=0.6e-6, release_b=1.6e-6, extra_ref=20e-6, extra_dac=2e-6, iref_test=20e-6, idac_test=2e-6)
    for ramp, c, start, current, extra in (("ref", c_ref, start_ref, current_ref, 20e-6),
                                           ("dac", c_dac, start_dac, current_dac, 2e-6)):
        for release, at, total in (("a", 0.6e-6, current), ("b", 1.6e-6, current + extra)):
            slope = total / c
            entries[f"t1_{ramp}_{release}"] = at + (0.05 - start) / slope
            entries[f"t2_{ramp}_{release}"] = at + (0.35 - start) / slope
            entries[f"cross_{ramp}_{release}"] = at + (0.4 - start) / slope
    return values(**entries)


def test_ramps_known_answer():
    result = model.ramps(ramp_values(), {"ref": 20e-6, "dac": 2e-6})
    assert result["c_ref"] == pytest.approx(20e-12)
    assert result["c_dac"] == pytest.approx(2e-12)
    assert result["v_res_ref"] == pytest.approx(0.002)
    assert result["v_res_dac"] == pytest.approx(0.001)


def test_ramps_model_current_sets_the_start():
    # a ramp 1% faster than the model's current and capacitance give starts lower in the model
    result = model.ramps(ramp_values(current_ref=20.2e-6, start_ref=0), {"ref": 20e-6, "dac": 2e-6})
    assert result["c_ref"] == pytest.approx(20e-12)
    assert result["v_res_ref"] == pytest.approx(0.4 * (1 - 20 / 20.2))
    result = model.ramps(ramp_values(current_dac=1.98e-6, start_dac=0), {"ref": 20e-6, "dac": 2e-6})
    assert result["v_res_dac"] == pytest.approx(0.4 * (1 - 2 / 1.98))


def test_ramps_no_faster_with_extra_or_crossing_before_release_fails():
    entries = ramp_values()
    entries["t2_ref_b"], entries["t1_ref_b"] = entries["t1_ref_b"], entries["t2_ref_b"]
    with pytest.raises(measure.MeasureError):
        model.ramps(entries, {"ref": 20e-6, "dac": 2e-6})
    entries = ramp_values()
    entries["cross_dac_a"] = "5e-07"
    with pytest.raises(measure.MeasureError):
        model.ramps(entries, {"ref": 20e-6, "dac": 2e-6})


def test_ramp_currents_known_answer():
    currents = model.ramp_currents(values(iref_test=20e-6, idac_test=2e-6),
                                   {"ref_ratio": 0.999, "i_leak_ref": 1e-8, "i_leak_dac": -1e-11}, {"i_zero": 2e-12})
    assert currents["ref"] == pytest.approx(0.999 * 20e-6 + 1e-8)
    assert currents["dac"] == pytest.approx(2e-6 + 2e-12 - 1e-11)


def comparator_values(paths):
    """Each path's delay d(s) = td0 + k / s - offset / s (offset positive fires late in this
    convention: it adds delay), at 0.8, 1.2 and 0.1 V/us, with the deck's names."""
    entries = {}
    for path, (td0, k, late) in paths.items():
        for step, slope in ((1, 0.8e6), (2, 1.2e6), (3, 0.1e6)):
            cross = step * 2e-6
            entries[f"cross_{path}{step}"] = cross
            entries[f"upper_{path}{step}"] = cross - 0.1 / slope
            delay = td0 + (k + late) / slope if step < 3 else td0 + late / slope
            entries[f"edge_{path}{step}"] = cross + delay
    return values(**entries)


def test_comparators_known_answer():
    result = model.comparators(comparator_values({"a": (7e-9, 3e-3, -0.2e-3), "b": (8e-9, 2e-3, 0.1e-3)}))
    # the model's delay at 0.8 and 1.2 V/us is the measured one
    for name, td0, k, late in (("ref", 7e-9, 3e-3, -0.2e-3), ("dac", 8e-9, 2e-3, 0.1e-3)):
        for slope in (0.8e6, 1.2e6):
            model_delay = result[f"td0_{name}"] + (result[f"tdk_{name}"] - result[f"vos_{name}"]) / slope
            assert model_delay == pytest.approx(td0 + (k + late) / slope, rel=1e-9)
    # offset: the error at zero slope on the line through 1.2 and 0.1 V/us, positive fires early
    assert result["vos_ref"] == pytest.approx(-(-0.2e-3 - 3e-3 * 0.1 / 1.1), rel=1e-9)
    assert result["vos_dac"] == pytest.approx(-(0.1e-3 - 2e-3 * 0.1 / 1.1), rel=1e-9)
    assert result["td0_ref"] != pytest.approx(result["td0_dac"])


def test_comparators_swapped_steps_fail():
    entries = comparator_values({"a": (7e-9, 3e-3, 0), "b": (7e-9, 3e-3, 0)})
    for key in ("cross", "upper", "edge"):
        entries[f"{key}_a1"], entries[f"{key}_a3"] = entries[f"{key}_a3"], entries[f"{key}_a1"]
    with pytest.raises(measure.MeasureError):
        model.comparators(entries)
    entries = comparator_values({"a": (7e-9, 3e-3, 0), "b": (7e-9, 3e-3, 0)})
    entries["edge_b1"] = "1e-7"
    with pytest.raises(measure.MeasureError):
        model.comparators(entries)


def settle_wave(tau=50e-9, start=0.4e-6):
    rows = ["time i(vmeter) i(vsense)"]
    for k in range(0, 1001):
        time = k * 5e-9
        ramp = 2e-6 * (1 - math.exp(-(time - 0.1e-6) / start)) if time > 0.1e-6 else 0.0
        out = 2e-6 * (1 - math.exp(-(time - 3.5e-6) / tau)) if time > 3.5e-6 else 0.0
        rows.append(f"{time:.9e} {ramp:.9e} {out:.9e}")
    return "\n".join(rows) + "\n"


def test_settle_known_answer():
    result = model.settle(values(pwr_at=0.1e-6, handover_at=3.5e-6, ramp_final=2e-6, out_final=2e-6),
                          settle_wave(tau=50e-9, start=0.4e-6))
    assert result["tau_out"] == pytest.approx(50e-9, rel=0.02)
    assert result["t_bias"] == pytest.approx(0.4e-6 * math.log(100), rel=0.02)


def test_settle_unsettled_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        model.settle(values(pwr_at=0.1e-6, handover_at=3.5e-6, ramp_final=2e-6, out_final=2e-6),
                     settle_wave(tau=2e-6))
    with pytest.raises(measure.MeasureError):
        model.settle(values(pwr_at=0.1e-6, handover_at=3.5e-6, ramp_final=2e-6, out_final=2e-6),
                     settle_wave().replace("e-06\n", "e-06 x\n", 1))
    with pytest.raises(measure.MeasureError):
        model.settle(values(pwr_at=3.6e-6, handover_at=3.5e-6, ramp_final=2e-6, out_final=2e-6), settle_wave())


def test_unit_sigma_known_answer_and_few_units_fail():
    assert model.unit_sigma(values(unit_mean=16e-9, unit_sigma=0.8e-9, unit_count=128))["sigma_unit"] == pytest.approx(0.05)
    with pytest.raises(measure.MeasureError):
        model.unit_sigma(values(unit_mean=16e-9, unit_sigma=0.8e-9, unit_count=4))


def test_params_text_every_name_once():
    params = {name: 1.5e-9 for name, _ in model.PARAMETERS}
    text = model.params_text(params, ["made by a test"])
    lines = text.splitlines()
    assert lines[0] == "# made by a test"
    names = [line.split(" = ")[0] for line in lines[1:]]
    assert names == [name for name, _ in model.PARAMETERS]
    assert measure.number(measure.read_values(text), "c_ref") == pytest.approx(1.5e-9)


def test_printed_units():
    params = {name: 1.0 for name, _ in model.PARAMETERS}
    params.update(i_unit=16e-9, c_ref=20e-12, td0_ref=7e-9, i_zero=1e-12, vos_ref=2e-4)
    figures = model.printed(params)
    assert figures["param_i_unit_na"] == pytest.approx(16)
    assert figures["param_c_ref_pf"] == pytest.approx(20)
    assert figures["param_td0_ref_ns"] == pytest.approx(7)
    assert figures["param_i_zero_pa"] == pytest.approx(1)
    assert figures["param_vos_ref_mv"] == pytest.approx(0.2)
    assert figures["param_rnd_ratio"] == 1.0


MODEL_OUTPUT = "code = 121\nfail = 0\ndone_us = 8.93\niout_done_ua = 1.9952\n"


def test_model_result_known_answer():
    assert model.model_result(MODEL_OUTPUT) == {"code": 121, "fail": 0, "done_us": 8.93, "iout_ua": 1.9952}


def test_model_result_timeout_garbled_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        model.model_result(MODEL_OUTPUT.replace("done_us = 8.93", "done_us = timeout"))
    with pytest.raises(measure.MeasureError):
        model.model_result(MODEL_OUTPUT.replace("code = 121", "code = 1x1"))
    with pytest.raises(measure.MeasureError):
        model.model_result(MODEL_OUTPUT.replace("fail = 0", "fail = 2"))
    with pytest.raises(measure.MeasureError):
        model.model_result(MODEL_OUTPUT.replace("iout_done_ua = 1.9952\n", ""))
    with pytest.raises(measure.MeasureError):
        model.model_result("")


def transistor_log(code=121, **changes):
    entries = dict(t_en=0.2e-6, t_done=9.1e-6, i_done=1.9966e-6, supply_end=1.2, fail_end=0,
                   **{f"code_{bit}_end": 1.2 * (code >> bit & 1) for bit in range(8)})
    entries.update(changes)
    return log(**entries)


def test_transistor_result_known_answer():
    result = model.transistor_result(transistor_log())
    assert result["code"] == 121
    assert result["fail"] == 0
    assert result["iout_ua"] == pytest.approx(1.9966)
    assert result["done_us"] == pytest.approx(8.9)


def test_transistor_result_done_before_en_or_undecided_fails():
    with pytest.raises(measure.MeasureError):
        model.transistor_result(transistor_log(t_done=0.1e-6))
    with pytest.raises(measure.MeasureError):
        model.transistor_result(transistor_log(code_3_end=0.6))
    with pytest.raises(measure.MeasureError):
        model.transistor_result(transistor_log().replace("i_done", "i_late"))


def test_agreement_known_answer_both_orders():
    assert model.agreement({"iout_ua": 2.02}, {"iout_ua": 2.0}) == pytest.approx(1.0)
    assert model.agreement({"iout_ua": 1.98}, {"iout_ua": 2.0}) == pytest.approx(1.0)
    # relative to the transistors, not to the model
    assert model.agreement({"iout_ua": 2.0}, {"iout_ua": 1.0}) == pytest.approx(100.0)
    assert model.agreement({"iout_ua": 1.0}, {"iout_ua": 2.0}) == pytest.approx(50.0)


def test_agreement_no_output_fails():
    with pytest.raises(measure.MeasureError):
        model.agreement({"iout_ua": 2.0}, {"iout_ua": 0.0})
    with pytest.raises(measure.MeasureError):
        model.agreement({"iout_ua": -2.0}, {"iout_ua": 2.0})


HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.temp 27
"""


def test_mismatch_header():
    text = model.mismatch_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text.splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in text.splitlines()
    assert ".lib /kit/cornerRES.lib res_typ" in text.splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in model.mismatch_header(HEADER.replace("mos_tt", "mos_ss")).splitlines()


def test_mismatch_header_without_mos_sections_fails():
    with pytest.raises(measure.MeasureError):
        model.mismatch_header(HEADER.replace(".lib /kit/cornerMOShv.lib mos_tt\n", ""))
    with pytest.raises(measure.MeasureError):
        model.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib"))


def test_mismatch_header_of_a_sample_kept():
    sample = model.mismatch_header(HEADER)
    assert model.mismatch_header(sample) == sample


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2


def test_model_error_known_answer_and_sign():
    assert model.model_error({"iout_ua": 2.02}, 20e-6) == pytest.approx(1.0)
    assert model.model_error({"iout_ua": 1.98}, 20e-6) == pytest.approx(-1.0)
    # against a tenth of the reference, not the reference itself
    assert model.model_error({"iout_ua": 2.0}, 10e-6) == pytest.approx(100.0)


def test_model_error_without_reference_fails():
    with pytest.raises(measure.MeasureError):
        model.model_error({"iout_ua": 2.0}, 0.0)
