import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import power  # noqa: E402


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_edges_known_answer_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 0.0, 1.2, 1.2, 0.0]
    assert power.edges(times, volts, 1.2) == [(0.0, 0), (1.5, 1), (3.5, 0)]
    assert power.edges(times, [1.2 - v for v in volts], 1.2) == [(0.0, 1), (1.5, 0), (3.5, 1)]


def test_edges_off_supply_fails():
    with pytest.raises(measure.MeasureError):
        power.edges([0.0, 1.0], [0.0, 0.0], 2.5)


def test_pwl_repeats_the_edges():
    line = power.pwl("Vgnt_ref", "gnt_ref", [(0.0, 0), (1e-6, 1), (2e-6, 0)], 1.2)
    words = line[line.index("(") + 1:-1].split()
    points = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert line.startswith("Vgnt_ref gnt_ref_src 0 pwl(")
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-6 - 50e-12, 0.0))
    assert points[2] == pytest.approx((1e-6 + 50e-12, 1.2))
    assert points[4] == pytest.approx((2e-6 + 50e-12, 0.0))


def test_pwl_edges_too_close_fail():
    with pytest.raises(measure.MeasureError):
        power.pwl("V", "n", [(0.0, 0), (1e-6, 1), (1e-6 + 10e-12, 0)], 1.2)


def wave(rows):
    return "time v(xdut.gnt_ref) v(xdut.gnt_dac) v(xdut.req_ref)\n" + \
        "\n".join(" ".join(str(value) for value in row) for row in rows)


def test_stimulus_stop_and_sources():
    rows = [(0.0, 0, 0, 0), (1e-6, 0, 0, 0), (2e-6, 1.2, 0, 1.2), (3e-6, 0, 0, 0), (11e-6, 0, 0, 0)]
    text = power.stimulus(log(t_en=2e-7, t_done=8e-6), wave(rows), 1.2)
    assert ".param stop_time=1e-05" in text
    assert text.count("pwl(") == 5
    assert "Vgnt_dac gnt_dac_src 0 pwl(0 0)" in text
    assert "Vgnt_ref gnt_ref_src 0 pwl(0 0 1.49995e-06 0 1.50005e-06 1.2" in text


def test_stimulus_garbled_or_reversed_fails():
    rows = [(0.0, 0, 0, 0), (1e-6, 0, 0, 0), (11e-6, 0, 0, 0)]
    with pytest.raises(measure.MeasureError):
        power.stimulus(log(t_en=8e-6, t_done=2e-7), wave(rows), 1.2)
    with pytest.raises(measure.MeasureError):
        power.stimulus(log(t_en=2e-7, t_done=9.5e-6), wave(rows), 1.2)
    with pytest.raises(measure.MeasureError):
        power.stimulus(log(t_en=2e-7, t_done=8e-6), "time v(xdut.gnt_ref)\n0 0\n1 0", 1.2)
    with pytest.raises(measure.MeasureError):
        power.stimulus(log(t_en=2e-7), wave(rows), 1.2)


def test_sums_known_answer():
    result = power.sums(log(i_cal=50e-6, i_hold=1.5e-6), log(i_cal=20e-6, i_hold=0.5e-6), 1.2)
    assert result["cal_power_uw"] == pytest.approx(84.0)
    assert result["hold_ua"] == pytest.approx(2.0)
    assert result["logic_hold_ua"] == pytest.approx(0.5)
    assert result["analog_cal_uw"] == pytest.approx(60.0)


def test_sums_wrong_sign_or_missing_fails():
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=-50e-6, i_hold=1.5e-6), log(i_cal=20e-6, i_hold=0.5e-6), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold=1.5e-6), log(i_cal=20e-6), 1.2)
    with pytest.raises(measure.MeasureError):
        power.sums(log(i_cal=50e-6, i_hold="nan"), log(i_cal=20e-6, i_hold=0.5e-6), 1.2)


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert power.main() == 2


def test_prepare_includes_after_the_title(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/top.spice").write_text("X1 a b sim_args=[\"$ROOT/build/x.vvp\"]\n")
    text = "title line\n.include cells/top.spice\n.include /abs/file.inc\nR1 a b 1k\n.end\n"
    ready = power.prepare(text, tmp_path, ["/run/header.spice"]).splitlines()
    assert ready[0] == "title line"
    assert ready[1] == ".include /run/header.spice"
    assert ready[2] == f"X1 a b sim_args=[\"{tmp_path}/build/x.vvp\"]"
    assert ready[3] == ".include /abs/file.inc"
    assert power.prepare("title\n.include run.inc\n", tmp_path, []).splitlines()[1] == ".include run.inc"
