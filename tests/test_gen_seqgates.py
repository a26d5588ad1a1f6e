# ============================================================================
# test_gen_seqgates.py  gate netlist to kit-cell SPICE
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "design"))
import gen_seqgates  # noqa: E402
from gen_seqgates import NetlistError  # noqa: E402

KIT = CASES / "seqgates_kit.spice"
SOURCE = "tests/cases/seqgates_small.v"


def convert(name, order=None):
    return gen_seqgates.convert(CASES / name, KIT, SOURCE, "toggle", order)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_small_netlist_gives_the_expected_spice():
    assert convert("seqgates_small.v") == (CASES / "seqgates_small.sp").read_text()


def test_pin_order_comes_from_the_kit_and_not_from_the_verilog():
    small, swapped = convert("seqgates_small.v"), convert("seqgates_swapped.v")
    assert swapped == small
    assert ["Xstate_0___DFF_PN0_", "state_0_", "clk", "_0_", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1"] in instances(swapped)
    assert ["X_3_", "qb", "q", "net1", "rst_n", "VDD", "VSS", "sg13g2_a21oi_1"] in instances(swapped)


def test_port_order_can_be_given():
    text = convert("seqgates_small.v", ["qb", "q", "clk", "rst_n"])
    assert ".subckt toggle qb q clk rst_n VDD VSS" in text.splitlines()


def test_fill_cells_are_left_out_and_said_so():
    text = convert("seqgates_small.v")
    assert "sg13g2_fill_1" not in " ".join(" ".join(words) for words in instances(text))
    assert "left out: 1 sg13g2_fill_1." in text


def test_kit_pins_read_continuation_lines():
    pins = gen_seqgates.kit_pins(KIT.read_text())
    assert pins["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("seqgates_unknown_cell.v", "no such cell"),
    ("seqgates_open_input.v", "input pin B is not connected"),
    ("seqgates_missing_pin.v", "input pin D is not connected"),
    ("seqgates_undeclared.v", "nett1 on pin A2 is not declared"),
    ("seqgates_undriven.v", "net1 is read but nothing drives it"),
    ("seqgates_truncated.v", "ends before endmodule"),
    ("seqgates_garbled.v", "expected"),
])
def test_a_bad_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        convert(name)


def test_a_port_order_that_misses_a_port_fails():
    with pytest.raises(NetlistError, match="do not match"):
        convert("seqgates_small.v", ["clk", "rst_n", "q"])


def test_a_missing_netlist_fails():
    with pytest.raises(NetlistError, match="does not exist"):
        convert("seqgates_absent.v")


def test_a_kit_without_subcircuits_fails():
    with pytest.raises(NetlistError, match="no .subckt"):
        gen_seqgates.kit_pins("* nothing here\n")


def test_an_unreadable_character_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        gen_seqgates.parse_verilog("module m (a);\n input a;\n @\nendmodule\n")


def test_the_command_exits_non_zero_on_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        gen_seqgates.main(["--verilog", str(tmp_path / "absent.v"), "--kit", str(KIT), "--out", str(tmp_path / "out.sp")])
    assert exit_info.value.code != 0
    assert not (tmp_path / "out.sp").exists()
