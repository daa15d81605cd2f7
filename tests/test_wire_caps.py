import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import wire_caps  # noqa: E402

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 _000_
*2 seg\\[3\\]
*3 clknet_0_seq_clk

*D_NET *1 0.002
*CONN
*END
*D_NET *2 0.0005
*D_NET *3 0.010
"""

NETLIST = """* block
.subckt block vdd vss clk seg_3
X0 _000_ clk vdd vss sg13g2_inv_1
X1 clknet_0_seq_clk _000_ vdd vss sg13g2_inv_1
X2 seg_3 clknet_0_seq_clk vdd vss sg13g2_inv_1
.ends block
"""


def test_caps_known_answer_and_units():
    caps = wire_caps.net_caps(SPEF)
    # 0.002 pF is 2 fF; a factor of 1000 off would read 2 pF or 2 aF
    assert caps["_000_"] == pytest.approx(2e-15)
    assert caps["seg[3]"] == pytest.approx(0.5e-15)
    femto = wire_caps.net_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert femto["_000_"] == pytest.approx(2e-18)


def test_caps_placed_inside_the_subckt_and_scaled():
    out = wire_caps.with_caps(NETLIST, wire_caps.net_caps(SPEF), 2.0)
    lines = out.splitlines()
    caps = [line for line in lines if line.startswith("Cwire")]
    assert len(caps) == 3
    assert lines.index(caps[-1]) < lines.index(".ends block")
    # the bus bit goes to the port seg_3, halved by the factor
    assert any(line.split()[1:3] == ["seg_3", "vss"] and float(line.split()[3]) == pytest.approx(0.25e-15)
               for line in caps)


def test_unknown_net_fails():
    spef = SPEF.replace("*3 clknet_0_seq_clk", "*3 other_net")
    with pytest.raises(wire_caps.CapsError):
        wire_caps.with_caps(NETLIST, wire_caps.net_caps(spef), 1.0)


@pytest.mark.parametrize("spef", [SPEF.replace("*C_UNIT 1 PF\n", ""), SPEF.replace("*D_NET *3 0.010", "*D_NET *3 x"),
                                  SPEF.replace("*1 _000_\n", ""), "*C_UNIT 1 PF\n"])
def test_garbled_spef_fails(spef):
    with pytest.raises(wire_caps.CapsError):
        wire_caps.net_caps(spef)


def test_missing_file_fails(tmp_path):
    assert wire_caps.main([str(tmp_path / "none.spef"), "1.1", str(tmp_path / "in.sp"), str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()


def test_two_subckts_fail():
    with pytest.raises(wire_caps.CapsError):
        wire_caps.with_caps(NETLIST + NETLIST, wire_caps.net_caps(SPEF), 1.0)
