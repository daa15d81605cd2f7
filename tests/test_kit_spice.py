import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import kit_spice  # noqa: E402

KIT = {"sg13g2_inv_1": {"ports": ["Y", "A", "VDD", "VSS"], "devices": 2}}


def block(*body):
    return {"ports": ["a", "y.0", "z.0"], "body": [line.split() for line in body]}


def test_joined_ports_become_a_zero_volt_source():
    renamed = {"a": "a", "y.0": "y_0", "z.0": "z_0"}
    counts, devices, lines = kit_spice.kit_lines(
        KIT, block("X1 y.0 a vdd vss sg13g2_inv_1", "V0 y.0 z.0 DC 0"), renamed, "vdd")
    assert lines == ["X1 y_0 a vdd vss sg13g2_inv_1", "V0 y_0 z_0 0"]
    assert counts == {"sg13g2_inv_1": 1} and devices == 2


def test_a_source_of_any_other_value_is_refused():
    with pytest.raises(SystemExit, match="not a kit cell"):
        kit_spice.kit_lines(KIT, block("V0 y.0 z.0 DC 1"), {}, "vdd")


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit, match="not a kit cell"):
        kit_spice.kit_lines(KIT, block("X1 y.0 a vdd vss sg13g2_nand9_1"), {}, "vdd")
