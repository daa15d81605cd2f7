import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import power  # noqa: E402


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def code_log(code, supply=1.2):
    return log(supply_end=supply, fail_end=0, **{f"code_{bit}_end": supply * (code >> bit & 1) for bit in range(8)})


def test_code_include_least_bit_first():
    text = power.code_include(code_log(100))
    assert text.splitlines() == [".param trial_0_level=0", ".param trial_1_level=0", ".param trial_2_level=1",
                                 ".param trial_3_level=0", ".param trial_4_level=0", ".param trial_5_level=1",
                                 ".param trial_6_level=1", ".param trial_7_level=0"]
    assert power.code_include(code_log(1)).splitlines()[0] == ".param trial_0_level=1"


def test_code_include_undecided_or_missing_fails():
    text = code_log(100).replace("code_3_end = 0.0", "code_3_end = 0.6")
    with pytest.raises(measure.MeasureError):
        power.code_include(text)
    with pytest.raises(measure.MeasureError):
        power.code_include(log(supply_end=1.2, code_0_end=0))


def test_sums_known_answer():
    result = power.sums(log(i_cal=50e-6, i_hold=1.5e-6), log(i_hold=0.4e-6, i_header=-0.1e-6, done_level=1.2), 1.2)
    assert result["hold_ua"] == pytest.approx(2.0)
    assert result["logic_hold_ua"] == pytest.approx(0.4)
    assert result["header_off_na"] == pytest.approx(100.0)
    assert result["analog_cal_uw"] == pytest.approx(60.0)


def test_sums_wrong_sign_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold=-1.5e-6), log(i_hold=0.4e-6, i_header=-0.1e-6, done_level=1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold=1.5e-6), log(i_hold=0.4e-6, i_header=0.1e-6, done_level=1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold=1.5e-6), log(i_hold=0.4e-6, done_level=1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold="nan"), log(i_hold=0.4e-6, i_header=-0.1e-6, done_level=1.2), 1.2)


def test_sums_hold_not_reached_fails():
    circuit = log(i_cal=50e-6, i_hold=1.5e-6)
    with pytest.raises(measure.MeasureError):
        power.sums(circuit, log(i_hold=0.4e-6, i_header=-0.1e-6, done_level=0.0), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(circuit, log(i_hold=0.4e-6, i_header=-0.1e-6, done_level=0.6), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(circuit, log(i_hold=0.4e-6, i_header=-0.1e-6), 1.2)


def test_prepare_includes_after_the_title(tmp_path):
    root, folder = tmp_path / "Clone.AB", tmp_path / "run"
    (root / "cells").mkdir(parents=True)
    folder.mkdir()
    (root / "cells/top.spice").write_text("X1 a b sim_args=[\"$ROOT/build/Logic.vvp\"]\n")
    text = "title line\n.include cells/top.spice\n.include /abs/file.inc\nR1 a b 1k\n.end\n"
    ready = power.prepare(text, root, ["/run/header.spice"], folder).splitlines()
    assert ready[0] == "title line"
    assert ready[1] == ".include /run/header.spice"
    assert ready[2] == "X1 a b sim_args=[\"./build_logic.vvp\"]"
    assert ready[3] == ".include /abs/file.inc"
    assert (folder / "build_logic.vvp").readlink() == root / "build/Logic.vvp"
    assert power.prepare("title\n.include run.inc\n", root, [], folder).splitlines()[1] == ".include run.inc"


def test_prepare_links_again_over_an_old_link(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/top.spice").write_text("sim_args=[\"$ROOT/build/x.vvp\"]\n")
    for _ in range(2):
        ready = power.prepare("t\n.include cells/top.spice\n", tmp_path, [], tmp_path)
    assert ready.splitlines()[1] == "sim_args=[\"./build_x.vvp\"]"


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert power.main() == 2


def inputs_record(rows):
    header = "time " + " ".join(vector for _, vector in power.LOGIC_INPUTS)
    return "\n".join([header] + [" ".join(f"{value:g}" for value in row) for row in rows]) + "\n"


def test_input_events_interpolated_crossings_both_edges():
    # rst_n rises through 0.6 V halfway through its step, gnt_ref rises and falls
    rows = [[0.0, 0.0, 0, 0, 0.0, 0, 0],
            [100e-9, 0.0, 0, 0, 0.0, 0, 0],
            [104e-9, 1.2, 0, 0, 0.0, 0, 0],
            [300e-9, 1.2, 0, 0, 0.0, 0, 0],
            [302e-9, 1.2, 0, 0, 1.2, 0, 0],
            [500e-9, 1.2, 0, 0, 1.2, 0, 0],
            [510e-9, 1.2, 0, 0, 0.0, 0, 0]]
    lines = power.input_events(inputs_record(rows), 1.2).splitlines()
    assert lines == ["102.0000 rst_n 1", "301.0000 gnt_ref 1", "505.0000 gnt_ref 0"]


def test_input_events_high_at_start_and_order():
    rows = [[0.0, 0.0, 0, 0, 0, 0, 1.2],
            [10e-9, 0.0, 0, 0, 0, 1.2, 1.2],
            [20e-9, 0.0, 0, 0, 0, 1.2, 0.0]]
    lines = power.input_events(inputs_record(rows), 1.2).splitlines()
    assert lines == ["0.0000 req_ref 1", "5.0000 gnt_dac 1", "15.0000 req_ref 0"]
    # a lower supply moves the threshold: 0.3 V of 0.6 V is crossed at the same point
    half = [[row[0]] + [value / 2 for value in row[1:]] for row in rows]
    assert power.input_events(inputs_record(half), 0.6).splitlines() == lines


def test_input_events_garbled_or_missing_fails():
    rows = [[0.0, 0, 0, 0, 0, 0, 0], [1e-9, 1.2, 0, 0, 0, 0, 0]]
    text = inputs_record(rows)
    with pytest.raises(measure.MeasureError):
        power.input_events(text.replace("v(xdut.gnt_dac)", "v(gnt_dac)"), 1.2)
    with pytest.raises(measure.MeasureError):
        power.input_events(text.replace("1.2", "x"), 1.2)
    with pytest.raises(measure.MeasureError):
        power.input_events("", 1.2)


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.441321e-05 9.437347e-07 3.103971e-08 6.538798e-05  88.2%
Clock                3.460726e-07 5.022508e-06 2.101008e-10 5.368790e-06   7.2%
------------------------------------------------------------------------
Total                6.642911e-05 7.623886e-06 7.779554e-08 7.413080e-05 100.0%
"""


def test_report_total_reads_the_total_column():
    assert power.report_total(REPORT) == pytest.approx(7.413080e-05)


def test_report_total_missing_garbled_or_zero_fails():
    with pytest.raises(measure.MeasureError):
        power.report_total(REPORT.replace("Total  ", "Sum    "))
    with pytest.raises(measure.MeasureError):
        power.report_total(REPORT.replace("7.413080e-05", "n/a"))
    with pytest.raises(measure.MeasureError):
        power.report_total(REPORT.replace("7.413080e-05", "0.0"))
    with pytest.raises(measure.MeasureError):
        power.report_total(REPORT + REPORT.splitlines()[-1] + "\n")
