import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402
import results  # noqa: E402
from measure import MeasureError  # noqa: E402


def wave(columns, rows):
    return "\n".join([" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n"


def calibration_rows(code_after):
    """en at 0.2 us, done at 8 us; code 0 until 5 us, then code_after; ramps and output known."""
    rows = []
    for step in range(0, 91):
        time = step * 0.1e-6
        en = 1.2 if step >= 2 else 0.0
        done = 1.2 if step >= 80 else 0.0
        code = code_after if step >= 50 else 0
        bits = [1.2 if code >> bit & 1 else 0.0 for bit in range(8)]
        rows.append([time, en, done, 1.2 - time * 1e5, 1.1 - time * 1e5, 2e-6 if time >= 8e-6 else 0.0] + bits)
    return rows


def test_calibration_known_answer():
    data = plots.calibration(wave(plots.CALIBRATE_COLUMNS, calibration_rows(0b10000101)))
    # en rises half way from 0.1 to 0.2 us, done half way from 7.9 to 8.0 us
    assert data["done_us"] == pytest.approx(7.8, abs=1e-6)
    # kept from en: the first point is 0.2 us, 0.05 us after the crossing
    assert data["time_us"][0] == pytest.approx(0.05, abs=1e-6)
    assert data["code"][-1] == 133
    assert data["code"][0] == 0
    assert data["iout_ua"][-1] == pytest.approx(2.0)
    # kept to 0.5 us after done
    assert max(data["time_us"]) <= data["done_us"] + 0.5 + 1e-9
    assert data["ramp_ref"][0] > data["ramp_dac"][0]


def test_codes_bit_order():
    # code_0 is the least significant bit: bit 0 high alone is 1, bit 7 high alone is 128
    low = [[1.2]] + [[0.0]] * 7
    high = [[0.0]] * 7 + [[1.2]]
    assert plots.codes(low, 1.2) == [1]
    assert plots.codes(high, 1.2) == [128]


def test_calibration_without_done_fails():
    rows = [row[:2] + [0.0] + row[3:] for row in calibration_rows(5)]
    with pytest.raises(MeasureError):
        plots.calibration(wave(plots.CALIBRATE_COLUMNS, rows))


def test_calibration_garbled_fails():
    text = wave(plots.CALIBRATE_COLUMNS, calibration_rows(5)).replace("1.200000e+00", "1.2x", 1)
    with pytest.raises(MeasureError):
        plots.calibration(text)
    with pytest.raises(MeasureError):
        plots.calibration(wave(plots.CALIBRATE_COLUMNS[:-1], [row[:-1] for row in calibration_rows(5)]))


def wakeup_rows():
    """en high, low from 10.5 to 11 us, high again; the output sweeps 0.3 to 0.9 V after 16.5 us."""
    rows = []
    for step in range(0, 226):
        time = step * 0.1e-6
        en = 0.0 if step < 2 or 105 <= step < 110 else 1.2
        volts = 0.3 + (step - 165) * 0.01 if step >= 165 else 0.6
        rows.append([time, en, 1.2, 2.1e-6, volts, 2e-6 * (1 + 0.01 * (volts - 0.6))])
    return rows


def test_wakeup_known_answer():
    wake, sweep = plots.wakeup(wave(plots.WAKEUP_COLUMNS, wakeup_rows()))
    # the second rise of en lies half way between 10.9 and 11.0 us
    assert wake["time_us"][0] == pytest.approx(-0.45, abs=1e-6)
    # read from 16.7 us, 0.2 us into the sweep
    assert sweep["volts"][0] == pytest.approx(0.32, abs=1e-6)
    assert sweep["volts"][-1] == pytest.approx(0.9, abs=1e-6)
    # the pin's current, not the sense source's
    assert sweep["iout_ua"][0] == pytest.approx(1.9944, abs=1e-6)
    assert sweep["iout_ua"][-1] == pytest.approx(2.006, abs=1e-6)


def test_wakeup_without_sleep_fails():
    rows = [[row[0], 1.2 if row[0] >= 0.15e-6 else 0.0] + row[2:] for row in wakeup_rows()]
    with pytest.raises(MeasureError):
        plots.wakeup(wave(plots.WAKEUP_COLUMNS, rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.read(tmp_path / "calibrate_wave.txt")


VALUES = """row,where,value,unit,netlist
gain,typ,1.0,uA,layout
gain,slow,2.5,uA,layout
gain,fast,-0.5,uA,layout
band,typ,0.9,%,schematic
band,fast,-2.8,%,schematic
"""

ROWS = [{"name": "gain", "about": "Gain", "max": 3, "unit": "uA"},
        {"name": "band", "about": "Band", "min": -3, "max": 3, "unit": "%"},
        {"name": "floor", "about": "Floor", "min": 1}]


def test_worst_by_margin_in_both_orders():
    found = results.figures(VALUES)
    line = results.judge(ROWS[0], found["gain"], set())
    assert (line["worst"], line["where"], line["status"]) == ("2.5", "slow", "met")
    line = results.judge(ROWS[0], list(reversed(found["gain"])), set())
    assert (line["worst"], line["where"]) == ("2.5", "slow")
    # a two-sided row: -2.8 lies 0.2 inside, 0.9 lies 2.1 inside
    line = results.judge(ROWS[1], found["band"], set())
    assert (line["worst"], line["where"], line["range"]) == ("-2.8", "fast", "-2.8 to 0.9")
    line = results.judge(ROWS[1], list(reversed(found["band"])), set())
    assert line["worst"] == "-2.8"


def test_missed_and_pending():
    found = results.figures("row,where,value,unit,netlist\nfloor,typ,0.5,,schematic\nfloor,fast,2,,schematic\n")
    line = results.judge(ROWS[2], found["floor"], {"floor"})
    assert (line["worst"], line["status"]) == ("0.5", "missed (pending)")
    assert results.judge(ROWS[2], found["floor"], set())["status"] == "missed"


def test_garbled_values_fail():
    with pytest.raises(results.ResultsError):
        results.figures("row,where,value,unit,netlist\ngain,typ,nan,uA,schematic\n")
    with pytest.raises(results.ResultsError):
        results.figures("row,where,value,unit,netlist\ngain,typ,1.0x,uA,schematic\n")
    with pytest.raises(results.ResultsError):
        results.figures("row,value\ngain,1\n")
    with pytest.raises(results.ResultsError):
        results.figures("row,where,value,unit,netlist\n")


def test_pending_rows_and_markers():
    assert results.pending_rows("scout_bias:spec:cal_power  text\nmodel  not built\n\n") == {"cal_power"}
    block = results.markdown([], "run X")
    placed = results.place(f"a\n{results.BEGIN}\nold\n{results.END}\nb\n", block)
    assert placed.startswith("a\n") and placed.endswith("\nb\n") and "old" not in placed and "run X" in placed
    with pytest.raises(results.ResultsError):
        results.place("no markers here\n", block)


def test_view_names():
    # the models configuration's "schematic" is the extracted array where the bench holds it
    assert results.view("schematic", {"name": "power", "command": "x", "cell": ["bias_gen", "dac_array"]}) == \
        "extracted array"
    assert results.view("schematic", {"name": "logic", "command": "x"}) == "schematic"
    assert results.view("schematic", {"name": "calibrate", "deck": "benches/calibrate.sp"}) == "extracted array"
    assert results.view("schematic", {"name": "bias_dc", "deck": "benches/bias_dc.sp"}) == "schematic"
    assert results.view("layout", None) == "extracted"
    with pytest.raises(results.ResultsError):
        results.view("gds", None)
    # a deck that includes the top level for its logic alone holds no array
    assert results.view("schematic", {"name": "logic_cosim", "deck": "benches/logic_cosim.sp"}) == "schematic"


def test_wakeup_row_names_its_sleep():
    row = {"name": "wakeup", "about": "Output error 2 us after wake-up", "max": 3}
    assert results.title(row) == "Output error 2 us after wake-up (after 0.5 us of sleep)"
    assert results.title({"name": "gain", "about": "Gain"}) == "Gain"
