import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

DRC_TWO = """violation type: Short
	srcs: net:_0412_ net:_0415_
	bbox = ( 21.12, 40.32 ) - ( 21.28, 40.48 ) on Layer Metal2
violation type: Metal3.MinSpacing
	srcs: net:seq_clk obs:
	bbox = ( 30.0, 12.6 ) - ( 30.2, 12.9 ) on Layer Metal3
"""


def timing(corner, setup, hold):
    return f"Startpoint: trial[3]\nworst slack 1.2\ncorner = {corner}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def block(slow, fast, drc=""):
    return {"slow": timing("slow", *slow), "fast": timing("fast", *fast), "violations": drc}


def test_violations_counted():
    assert report.violations(DRC_TWO) == 2
    assert report.violations("") == 0


def test_garbled_router_report_fails():
    with pytest.raises(report.FlowError):
        report.violations("Number of violations = 3\n")


def test_known_answer():
    figures = report.worst({"sequencer": block((21.5, 0.31), (24.0, 0.12), DRC_TWO)})
    assert figures["route_violations"] == 2
    assert figures["slack_slow_ns"] == pytest.approx(0.31)
    assert figures["slack_fast_ns"] == pytest.approx(0.12)


def test_worst_over_blocks_and_checks_in_both_orders():
    first = block((21.5, 0.31), (24.0, 0.12))
    second = block((-0.4, 0.5), (30.0, -0.02), DRC_TWO)
    for order in ({"sequencer": first, "hold": second}, {"hold": second, "sequencer": first}):
        figures = report.worst(order)
        assert figures["slack_slow_ns"] == pytest.approx(-0.4)
        assert figures["slack_fast_ns"] == pytest.approx(-0.02)
        assert figures["slack_slow_sequencer_ns"] == pytest.approx(0.31)
        assert figures["route_violations"] == 2
    # hold worse than setup, then setup worse than hold
    assert report.worst({"hold": block((5.0, 0.2), (3.0, 0.1))})["slack_slow_ns"] == pytest.approx(0.2)
    assert report.worst({"hold": block((0.1, 0.2), (0.05, 0.1))})["slack_fast_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("text", [
    "",
    "corner = slow\nsetup_slack_ns = 1.0\n",
    "corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = oops\n",
    "corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = 1e+30\n",
    "corner = fast\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.2\n",
    "corner = slow\nsetup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(report.FlowError):
        report.slacks(text, "slow")


def test_missing_files_fail(tmp_path, capsys):
    assert report.main(["report.py", str(tmp_path), "sequencer"]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    work = tmp_path / "hold"
    reports = work / "reports" / "ihp-sg13g2" / "hold" / "base"
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (work / "timing_slow.log").write_text(timing("slow", 20.0, 0.25))
    (work / "timing_fast.log").write_text(timing("fast", 30.0, 0.08))
    assert report.main(["report.py", str(tmp_path), "hold"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in out
    assert "slack_slow_ns = 0.2500" in out
    assert "slack_fast_ns = 0.0800" in out
