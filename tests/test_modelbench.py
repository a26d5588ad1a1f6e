# ============================================================================
# test_modelbench.py  model parameters, model equations and figures
# ============================================================================
from pathlib import Path

import pytest

from sawram import modelbench, ngspice
from sawram.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return ngspice.figures((CASES / name).read_text())


def parameters(window=1, senseamp="model_senseamp_fall.log", blocks=None):
    return modelbench.parameters(blocks or read("model_blocks.log"), read("model_energy.log"),
                                 read("model_control.log"), read(senseamp), 1.2, window)


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

def test_cell_currents_are_per_cell_and_per_state():
    found = parameters()
    assert found["CELL_IDLE_VDDV_0"] == pytest.approx(1e-12)
    assert found["CELL_IDLE_VDDV_1"] == pytest.approx(2e-12)
    assert found["CELL_RET_VSSV_0"] == pytest.approx(-1e-12)
    assert found["CELL_RET_VSSV_1"] == pytest.approx(-3e-12)
    assert found["CELL_RET_BIT_0"] == pytest.approx(-5e-14)
    assert found["CELL_RET_BIT_1"] == pytest.approx(3e-13)


def test_each_window_gives_its_own_parameters():
    assert parameters(1)["CELL_RET_VDDV_0"] == pytest.approx(3e-12)
    assert parameters(2)["CELL_RET_VDDV_0"] == pytest.approx(4.5e-12)


def test_columns_leave_out_what_enters_the_tiles():
    found = parameters()
    assert found["COLUMN_IDLE_VDD"] == pytest.approx(1e-12)
    assert found["COLUMN_RET_VDD"] == pytest.approx(5e-13)
    assert found["COLUMN_RET_VSSH"] == pytest.approx(-1e-12)
    assert found["SWITCH_RET_VDDV"] == pytest.approx(-5e-12)
    assert found["SWITCH_RET_VSSV"] == pytest.approx(7e-12)


def test_access_takes_the_slower_sense_edge_in_either_order():
    assert parameters(senseamp="model_senseamp_fall.log")["T_ACCESS_NS"] == pytest.approx(1.5)
    assert parameters(senseamp="model_senseamp_rise.log")["T_ACCESS_NS"] == pytest.approx(1.5)
    found = parameters()
    assert (found["T_VFB_ENTRY_NS"], found["T_RAIL_WAKE_NS"]) == (8.0, 3.0)
    assert (found["E_ENTRY_PJ"], found["E_WAKE_PJ"]) == (0.4, 2.0)


def test_a_missing_block_figure_fails():
    blocks = read("model_blocks.log")
    del blocks["ret1_vswb"]
    with pytest.raises(SimulationError):
        parameters(blocks=blocks)


# ---------------------------------------------------------------------------
# model equations, run in Icarus
# ---------------------------------------------------------------------------

def test_model_rebuilds_each_supply_from_the_block_currents(tmp_path):
    modelbench.write_parameters(parameters(), tmp_path / "case.svh")
    found = modelbench.run_model(tmp_path, "case")

    # 128 cells in each state: VDDA 80.4 pA, VDDL 1.926 nA, VSSH sinks, bitlines 32 pA
    assert found["model_retention_nw"] == pytest.approx(1.2 * 80.4e-3 + 0.65 * 1.926 + 0.35 * 32e-3, rel=1e-4)
    # VDDA 475.8 pA with PS2's leakage, the CTRL driver 6 pA on VDDL, bitlines 32 pA at VDD
    assert found["model_idle_nw"] == pytest.approx(1.2 * 475.8e-3 + 0.65 * 6e-3 + 1.2 * 32e-3, rel=1e-4)
    assert found["model_entry_pj"] == pytest.approx(0.4)
    assert found["model_wake_pj"] == pytest.approx(2.0)
    # five falling edges after the request, then the access
    assert found["model_wake_ns"] == pytest.approx(51.5)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def model(idle, retention):
    found = read("model_figures.log")
    found["model_idle_nw"], found["model_retention_nw"] = idle, retention
    return found


def test_leakage_error_is_absolute_and_break_even_in_microseconds():
    above = modelbench.compare(model(101, 1), {"retention_nw": 0.8, "idle_nw": 90}, model(101, 1))
    below = modelbench.compare(model(101, 1), {"retention_nw": 1.25, "idle_nw": 90}, model(101, 1))
    assert above["leak_err_pct"] == pytest.approx(25)
    assert below["leak_err_pct"] == pytest.approx(20)
    # 2 pJ over 100 nW
    assert above["bet_us"] == pytest.approx(20)
    assert above["ratio_pct"] == pytest.approx(100 / 101)


def test_window_agreement_takes_the_worse_figure_in_either_order():
    transistors = {"retention_nw": 1, "idle_nw": 100}
    assert modelbench.compare(model(100, 1), transistors, model(101, 1.03))["window_pct"] == pytest.approx(3)
    assert modelbench.compare(model(100, 1), transistors, model(103, 1.01))["window_pct"] == pytest.approx(3)


def test_no_leakage_to_compare_fails():
    with pytest.raises(SimulationError):
        modelbench.compare(model(1, 2), {"retention_nw": 1, "idle_nw": 100}, model(1, 2))
    with pytest.raises(SimulationError):
        modelbench.compare(model(101, 1), {"retention_nw": 0, "idle_nw": 100}, model(101, 1))


def test_a_truncated_or_garbled_model_log_fails():
    with pytest.raises(SimulationError):
        ngspice.need(read("model_figures_truncated.log"), *modelbench.MODEL_FIGURES)
    with pytest.raises(SimulationError):
        read("model_figures_garbled.log")


def test_the_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def test_the_array_holds_the_checkerboard(tmp_path):
    text = modelbench.array_ic(tmp_path, 1.2).read_text()
    assert text.count("_q)=1.2") == 128
    # word 0 is 0x5555: bit 0 of row 0 holds 1, bit 1 holds 0
    assert ".ic v(xarr.xt0_0.xc0_0_q)=1.2 v(xarr.xt0_0.xc0_0_qb)=0" in text
    assert ".ic v(xarr.xt0_0.xc0_1_q)=0 v(xarr.xt0_0.xc0_1_qb)=1.2" in text
    # word 15 is 0xAAAA: bit 15 holds 1
    assert ".ic v(xarr.xt7_3.xc1_3_q)=1.2" in text


def test_a_deck_takes_the_corner_cells_and_checkerboard():
    text = modelbench.prepare("bench/leakage.sp", "/run/header.spice", "/run/cells.spice", "/run/array_ic.inc")
    lines = text.split("\n")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {modelbench.ROOT}/design/array16x16.sp" in text
    assert ".include /run/array_ic.inc" in text
    assert "bench/array_ic.inc" not in text
