import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "bench_figures.sh"


def figures(tmp_path, text, *names):
    log = tmp_path / "bench.log"
    log.write_text(text)
    return subprocess.run(["sh", str(SCRIPT), str(log), *names], capture_output=True, text=True)


def test_known_answer(tmp_path):
    text = "FAIL case 3: code 12\ncases = 34\nfailures = 2\nreset_unknowns = 0\n"
    result = figures(tmp_path, text, "failures", "reset_unknowns")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 2", "reset_unknowns = 0"]


def test_name_is_matched_whole(tmp_path):
    result = figures(tmp_path, "case_failures = 5\nfailures = 1\n", "failures")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 1"]


@pytest.mark.parametrize("text", ["cases = 34\n", "", "failures =\n", "failures = none\n",
                                  "failures = 3 4\n", "failures = 1\nfailures = 0\n"])
def test_missing_garbled_or_repeated_figure_fails(tmp_path, text):
    result = figures(tmp_path, text, "failures")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run(["sh", str(SCRIPT), str(tmp_path / "none.log"), "failures"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stdout == ""
