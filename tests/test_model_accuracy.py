import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import accuracy  # noqa: E402
import measure  # noqa: E402


def test_plan_covers_corners_and_range():
    cases = accuracy.plan(1002)
    assert len(cases) == 1002
    assert len({case["seed"] for case in cases}) == 1002
    for corner in ("typ", "slow", "fast"):
        currents = [case["iref"] for case in cases if case["corner"] == corner]
        assert len(currents) == 334
        assert min(currents) == pytest.approx(18e-6)
        assert max(currents) == pytest.approx(22e-6)


def test_plan_too_few_fails():
    with pytest.raises(measure.MeasureError):
        accuracy.plan(2)


def test_error_known_answer():
    assert accuracy.error_pct({"iout_ua": 2.02}, 20e-6) == pytest.approx(1.0)
    assert accuracy.error_pct({"iout_ua": 1.8}, 18e-6) == pytest.approx(0.0)
    assert accuracy.error_pct({"iout_ua": 2.0}, 22e-6) == pytest.approx(-100 / 11)


def test_statistics_known_answer():
    figures = accuracy.statistics([1.0, -1.0, 1.0, -1.0, 3.0])
    assert figures["mean_pct"] == pytest.approx(0.6)
    assert figures["sigma3_pct"] == pytest.approx(3 * (11.2 / 4) ** 0.5)
    assert figures["worst_pct"] == 3.0
    assert accuracy.statistics([-3.0, 1.0])["worst_pct"] == -3.0
    assert accuracy.statistics([1.0, -3.0])["worst_pct"] == -3.0


def test_statistics_too_few_fails():
    with pytest.raises(measure.MeasureError):
        accuracy.statistics([1.0])
