# ============================================================================
# test_modelbench.py  model parameters, model equations and figures
# ============================================================================
import subprocess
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


def standby_parameters(window=1, periphery=None, island=None, sequencer=None):
    return modelbench.standby_parameters(periphery or read("model_periphery.log"), island or read("model_island.log"),
                                         sequencer or read("model_sequencer.log"), 1.2, window)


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


def test_switches_give_their_retention_supply_ports_in_both_modes():
    found = parameters()
    assert (found["SWITCH_IDLE_VDDL"], found["SWITCH_RET_VDDL"]) == (pytest.approx(-5e-11), pytest.approx(2e-12))
    assert (found["SWITCH_IDLE_VSSH"], found["SWITCH_RET_VSSH"]) == (pytest.approx(3e-11), pytest.approx(-1e-12))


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


def test_standby_parameters_take_each_window_and_supply():
    found = standby_parameters()
    assert found["DOMAIN_IDLE_VDD"] == pytest.approx(4e-8)
    assert standby_parameters(2)["DOMAIN_IDLE_VDD"] == pytest.approx(4.4e-8)
    assert found["DOMAIN_RET_VDD"] == pytest.approx(3e-8)
    assert found["DOMAIN_RET_VSSH"] == pytest.approx(-4e-10)
    assert found["ISLAND_IDLE_VDDAO"] == pytest.approx(5e-10)
    assert found["ISLAND_RET_VDDAO"] == pytest.approx(3e-10)
    assert found["E_RECHARGE_PJ"] == pytest.approx(1.5)
    # 12 nW stopped at 1.2 V
    assert found["SEQUENCER_VDD"] == pytest.approx(1e-8)


def test_standby_with_vdd_off_comes_from_the_island_bench():
    found = standby_parameters()
    # 0.3 nW at 1.2 V, and 400 pA delivered by the clamps' VSSH
    assert found["ISLAND_OFF_VDDAO"] == pytest.approx(2.5e-10)
    assert found["DOMAIN_OFF_VSSH"] == pytest.approx(4e-10)


@pytest.mark.parametrize("name, value", [("idle2_vkr", 2.4e-9), ("ret1_vkr", 0.6e-9), ("known_pj", 1.44),
                                         ("known_pj", 0.36), ("island_held", 0), ("recharge_pj", -1.5),
                                         ("recharge_tail_nw", 250)])
def test_a_failed_known_answer_or_unsettled_recharge_fails(name, value):
    periphery = read("model_periphery.log")
    periphery[name] = value
    with pytest.raises(SimulationError):
        for window in (1, 2):
            standby_parameters(window, periphery=periphery)


def test_a_missing_or_failed_standby_figure_fails():
    periphery = read("model_periphery.log")
    del periphery["idle1_vclp"]
    with pytest.raises(SimulationError):
        standby_parameters(periphery=periphery)
    island = read("model_island.log")
    del island["clamp_pa"]
    with pytest.raises(SimulationError):
        standby_parameters(island=island)
    with pytest.raises(SimulationError):
        read("model_island_failed.log")
    sequencer = read("model_sequencer.log")
    del sequencer["stopped_nw"]
    with pytest.raises(SimulationError):
        standby_parameters(sequencer=sequencer)


# ---------------------------------------------------------------------------
# model equations, run in Icarus
# ---------------------------------------------------------------------------

def test_model_rebuilds_each_supply_from_the_block_currents(tmp_path):
    modelbench.write_parameters(parameters() | standby_parameters(), tmp_path / "case.svh")
    found = modelbench.run_model(tmp_path, "case")

    # 128 cells in each state: VDDA 80.4 pA, VDDL 1.926 nA, VSSH sinks, bitlines 32 pA
    assert found["model_retention_nw"] == pytest.approx(1.2 * 80.4e-3 + 0.65 * 1.926 + 0.35 * 32e-3, rel=1e-4)
    # VDDA 475.8 pA with PS2's leakage, the CTRL driver 6 pA on VDDL, bitlines 32 pA at VDD
    assert found["model_idle_nw"] == pytest.approx(1.2 * 475.8e-3 + 0.65 * 6e-3 + 1.2 * 32e-3, rel=1e-4)
    assert found["model_entry_pj"] == pytest.approx(0.4)
    assert found["model_wake_pj"] == pytest.approx(2.0)
    # five falling edges after the request, then the access
    assert found["model_wake_ns"] == pytest.approx(51.5)

    # idle: bitlines 32 pA, the domain's 40 nA and the sequencer's 10 nA on VDD; VDDL nets the CTRL driver's
    # 6 pA against PS2's -50 pA; PS4's 30 pA and the clamps' 0.2 pA on VSSH; 0.5 nA on VDDAO
    idle = {"vdd": 1.2 * 50.032, "vdda": 1.2 * 0.4758, "vddao": 0.6, "vddl": -0.65 * 0.044, "vssh": 0.35 * 0.0302}
    for supply, value in idle.items():
        assert found[f"model_standby_idle_{supply}_nw"] == pytest.approx(value, rel=1e-4)
    assert found["model_standby_idle_nw"] == pytest.approx(sum(idle.values()) - idle["vddl"], rel=1e-4)
    assert found["model_domain_idle_nw"] == pytest.approx(1.2 * 50 + 0.35 * 2e-4, rel=1e-4)
    assert found["model_island_idle_nw"] == pytest.approx(0.6, rel=1e-4)

    # retention with VDD off: VSSH nets the cells' and PS4's -506 pA, the bitlines' 32 pA and the clamps' 400 pA
    retention = {"vdd": 0.0, "vdda": 1.2 * 0.0804, "vddao": 0.3, "vddl": 0.65 * 1.926, "vssh": -0.35 * 0.074}
    for supply, value in retention.items():
        assert found[f"model_standby_retention_{supply}_nw"] == pytest.approx(value, rel=1e-4, abs=1e-9)
    assert found["model_standby_retention_nw"] == pytest.approx(1.64838, rel=1e-4)
    assert found["model_island_retention_nw"] == pytest.approx(0.3, rel=1e-4)
    assert found["model_recharge_pj"] == pytest.approx(1.5)


def test_vssh_nets_the_clamps_against_the_array_before_it_counts(tmp_path):
    found = standby_parameters(island=read("model_island_clamps_high.log"))
    modelbench.write_parameters(parameters() | found, tmp_path / "case.svh")
    found = modelbench.run_model(tmp_path, "case")

    # 600 pA into the clamps less the array's 474 pA: 126 pA, not the 632 pA that VSSH feeds into the bitlines
    assert found["model_standby_retention_vssh_nw"] == pytest.approx(0.35 * 0.126, rel=1e-4)
    assert found["model_standby_retention_nw"] == pytest.approx(1.64838 + 0.35 * 0.126, rel=1e-4)


def test_vdd_off_keeps_a_retained_array_and_loses_one_that_is_not(tmp_path):
    vvp = tmp_path / "vdd_off.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_vdd_off_tb", "-o", str(vvp),
                    str(modelbench.ROOT / "model/sawram_model.sv"), str(CASES / "model_vdd_off_tb.sv")], check=True)
    found = ngspice.figures(subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                                           check=True).stdout)
    assert found["read_before"] == 1 and found["read_retained"] == 1 and found["lost_retained"] == 0
    assert found["q_unknown_off"] == 1 and found["periphery_off_nw"] == 0
    # 400 pA at VSSH and 0.25 nA at VDDAO while VDD is off
    assert found["domain_off_nw"] == pytest.approx(0.14)
    assert found["island_off_nw"] == pytest.approx(0.3)
    # entry, recharge and wake, then one more recharge
    assert found["energy_pj"] == pytest.approx(3.4)
    assert found["energy_after_pj"] == pytest.approx(4.4)
    assert found["lost_unretained"] == 1 and found["q_unknown_after"] == 1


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


def test_break_even_on_the_whole_macro_counts_the_recharge():
    found = modelbench.standby(read("model_figures.log"), 20)
    # 0.5 + 1.5 + 1 pJ over 99 nW
    assert found["bet_macro_us"] == pytest.approx(3000 / 99)
    assert found["standby_ratio_pct"] == pytest.approx(1)
    assert found["island_retention_nw"] == pytest.approx(0.3)
    # 20 nW of the sequencer taken off idle
    assert found["standby_idle_no_sequencer_nw"] == pytest.approx(80)
    assert found["standby_ratio_no_sequencer_pct"] == pytest.approx(1.25)
    assert found["standby_retention_vssh_nw"] == pytest.approx(-0.1)
    assert found["standby_idle_vddl_nw"] == pytest.approx(-0.2)


@pytest.mark.parametrize("name, value", [("model_standby_retention_vssh_nw", 0.1),
                                         ("model_standby_idle_vdd_nw", 45)])
def test_a_total_that_is_not_its_pins_sum_fails(name, value):
    found = read("model_figures.log")
    found[name] = value
    with pytest.raises(SimulationError):
        modelbench.standby(found, 20)


def test_a_missing_pin_or_an_oversized_sequencer_fails():
    missing = read("model_figures.log")
    del missing["model_standby_retention_vddl_nw"]
    with pytest.raises(SimulationError):
        modelbench.standby(missing, 20)
    with pytest.raises(SimulationError):
        modelbench.standby(read("model_figures.log"), 95)
    with pytest.raises(SimulationError):
        modelbench.standby(read("model_figures.log"), -1)


def test_no_standby_saving_or_a_missing_recharge_fails():
    swapped = read("model_figures.log")
    swapped["model_standby_idle_nw"], swapped["model_standby_retention_nw"] = 1, 100
    with pytest.raises(SimulationError):
        modelbench.standby(swapped, 20)
    missing = read("model_figures.log")
    del missing["model_recharge_pj"]
    with pytest.raises(SimulationError):
        modelbench.standby(missing, 20)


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


def test_a_deck_below_the_root_finds_its_includes():
    text = modelbench.prepare("bench/seq/seq_leak.sp", "/run/header.spice", "/run/cells.spice", "/run/array_ic.inc")
    assert f".include {modelbench.ROOT}/design/seqgates.sp" in text
    assert "../" not in text


def test_the_model_runs_the_sequencer_deck_with_its_clock_cut():
    deck = modelbench.prepare("bench/seq/seq_leak.sp", "/run/header.spice", "/run/cells.spice", "/run/array_ic.inc")
    assert ".param clock_pulses = 70" in deck
    cut = modelbench.stopped_clock_only(deck)
    assert ".param clock_pulses = 16" in cut and ".param clock_pulses = 70" not in cut
    with pytest.raises(SimulationError):
        modelbench.stopped_clock_only(cut)
    with pytest.raises(SimulationError):
        modelbench.stopped_clock_only(deck + "\n.param clock_pulses = 70\n")


def test_the_model_runs_the_sense_amplifier_deck_without_its_offset_search():
    deck = modelbench.prepare("bench/blocks/blk_senseamp.sp", "/run/header.spice", "/run/cells.spice",
                              "/run/array_ic.inc")
    cut = modelbench.column_run_only(deck)
    assert "sae_q_rise_ns" in cut and "sae_q_fall_ns" in cut
    assert "alterparam" not in cut and "offset_mv" not in cut
    assert cut.count(".endc") == 1
    with pytest.raises(SimulationError):
        modelbench.column_run_only(cut)
