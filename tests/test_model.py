import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "model" / "model_calibrate.vvp"
IDEAL = (ROOT / "tests" / "cases" / "model_ideal.txt").read_text()


@pytest.fixture(scope="module", autouse=True)
def built():
    subprocess.run(["make", "-s", "model-vvp"], cwd=ROOT, check=True, capture_output=True)


def calibrate(*plusargs):
    result = subprocess.run(["vvp", "-n", str(VVP), *plusargs], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = value
    return result.returncode, figures


def params(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_bytes(text.encode())
    return f"+scout_bias_params={path}"


def ideal(tmp_path, text=""):
    """The ideal chip of tests/cases, with the given lines after it."""
    return params(tmp_path, IDEAL + text)


def test_nominal_known_answer(tmp_path):
    rc, figures = calibrate("+iref=18e-6", ideal(tmp_path))
    assert rc == 0
    # 18 uA over ten 15.625 nA units is 115.2 units; the rounding cell adds half a unit
    assert figures["code"] == "115"
    assert figures["fail"] == "0"
    assert float(figures["iout_done_ua"]) == pytest.approx(115.5 * 15.625e-3, rel=1e-4)
    assert 8.0 < float(figures["done_us"]) < 10.0


def test_missing_reference_fails():
    rc, figures = calibrate("+iref=0")
    assert rc == 0
    assert figures["fail"] == "1"


def test_parameter_file_known_answer(tmp_path):
    # ramp_dac 5% larger needs 5% more current: 2.1 uA, 134.4 units
    text = "# ramp_dac\n\nc_dac = 2.1e-12   # with every load\r\n  i_zero=0\n"
    rc, figures = calibrate("+iref=20e-6", ideal(tmp_path, text))
    assert rc == 0
    assert figures["code"] == "134"


def test_unit_current_from_file(tmp_path):
    rc, figures = calibrate("+iref=20e-6", ideal(tmp_path, "i_unit = 31.25e-9\n"))
    assert rc == 0
    assert figures["code"] in ("63", "64")
    assert float(figures["iout_done_ua"]) == pytest.approx(float(figures["code"]) * 0.03125 + 0.015625, rel=1e-4)


@pytest.mark.parametrize("text", ["c_dacc = 2e-12\n", "c_dac = 2e-12x\n", "c_dac 2e-12\n", "c_dac =\n",
                                  "= 2e-12\n", "c_dac = two\n", "rnd_ratio = 0.5 0.6\n"])
def test_bad_parameter_line_stops_the_run(tmp_path, text):
    rc, figures = calibrate(params(tmp_path, text))
    assert rc != 0
    assert "code" not in figures


def test_missing_parameter_file_stops_the_run(tmp_path):
    rc, figures = calibrate(f"+scout_bias_params={tmp_path / 'none.txt'}")
    assert rc != 0
    assert "code" not in figures


def test_seed_draws_mismatch_and_repeats():
    runs = [calibrate("+iref=20.3e-6", f"+scout_bias_seed={seed}")[1]["iout_done_ua"] for seed in (1, 1, 2)]
    nominal = calibrate("+iref=20.3e-6")[1]["iout_done_ua"]
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert runs[0] != nominal


def test_built_in_values_are_the_typical_file():
    built_in = calibrate("+iref=19.3e-6")[1]
    from_file = calibrate("+iref=19.3e-6", f"+scout_bias_params={ROOT / 'model' / 'params_typ.txt'}")[1]
    assert built_in["code"] == from_file["code"]
    assert built_in["iout_done_ua"] == from_file["iout_done_ua"]
