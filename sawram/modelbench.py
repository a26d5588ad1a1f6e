# ============================================================================
# modelbench.py  model parameters from block runs, model against transistors
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sawram import ngspice
from sawram.ngspice import SimulationError, need

ROOT = Path(__file__).resolve().parent.parent
CELLS_PER_TILE = 8
COLUMNS_PER_RUN = 8
WORDS = 16
BITS = 16

# block runs, and the whole array beside them
DECKS = {
    "blocks":    "bench/model/blocks.sp",
    "energy":    "bench/model/energy.sp",
    "control":   "bench/blocks/blk_control.sp",
    "senseamp":  "bench/blocks/blk_senseamp.sp",
    "periphery": "bench/model/periphery.sp",
    "island":    "bench/power/island_leak.sp",
    "sequencer": "bench/seq/seq_leak.sp",
    "array":     "bench/leakage.sp",
}
INCLUDE = re.compile(r"(?im)^(\.include\s+)(bench|design)/(\S+)")
SUPPLIES = ("vdd", "vdda", "vddao", "vddl", "vssh")

# The model takes the sequencer's stopped-clock figure alone, so its deck
# runs with the clock cut short, seven periods after ACTIVE is reached at
# 90 ns. The stopped windows follow the stop.
CLOCK_PULSES = re.compile(r"(?m)^\.param clock_pulses = 70$")
STOPPED_CLOCK_PULSES = 16
UPWARD = re.compile(r"(?im)^(\.include\s+)(\.\./\S+)")

# The model takes the sense amplifier's two delays from the column run
# alone. Its offset search and split timing belong to the blk_senseamp
# bench, which runs them itself, so they are cut here.
OFFSET_SEARCH = re.compile(r"(?ms)^\* offset search\b.*?(?=^\.endc$)")


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def array_ic(folder, vdd):
    """Initial state of the array holding the checkerboard that the model writes."""
    lines = ["* checkerboard, written by sawram/modelbench.py"]
    for word in range(WORDS):
        for bit in range(BITS):
            one = (checkerboard(word) >> bit) & 1
            cell = f"xarr.xt{word // 2}_{bit // 4}.xc{word % 2}_{bit % 4}"
            q, qb = (vdd, 0) if one else (0, vdd)
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    path = Path(folder, "array_ic.inc")
    path.write_text("\n".join(lines) + "\n")
    return path


def prepare(deck, header, netlist, initial):
    """A project deck made ready to run in the run folder: the corner and the
    cells after its title line, its includes from the project's root or from
    its own folder, and the checkerboard in place of the array's own initial
    state."""
    lines = Path(ROOT, deck).read_text().split("\n")
    body = "\n".join(lines[1:])
    body = body.replace(".include bench/array_ic.inc", f".include {initial}")
    body = body.replace(".include ARRAY_IC", f".include {initial}")
    body = INCLUDE.sub(lambda match: f"{match[1]}{ROOT}/{match[2]}/{match[3]}", body)
    body = UPWARD.sub(lambda match: f"{match[1]}{(Path(ROOT, deck).parent / match[2]).resolve()}", body)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body])


def cut_once(pattern, replacement, text, what):
    """text with the single match of pattern replaced; no match or several raise."""
    cut, count = pattern.subn(replacement, text)
    if count != 1:
        raise SimulationError(f"{what} to cut")
    return cut


def stopped_clock_only(text):
    """The sequencer's power deck with its running window cut."""
    return cut_once(CLOCK_PULSES, f".param clock_pulses = {STOPPED_CLOCK_PULSES}", text,
                    "the sequencer's power deck has no single '.param clock_pulses = 70'")


def column_run_only(text):
    """The sense amplifier's deck without its offset search."""
    return cut_once(OFFSET_SEARCH, "", text, "the sense amplifier's deck has no single '* offset search'")


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------

def parameters(blocks, energy, control, senseamp, vdd, window):
    """Model parameters from the block runs, with the leakage of one window."""
    def draw(mode, name):
        return need(blocks, f"{mode}{window}_{name}")[0]

    found = {
        "VDDA_V": vdd,
        "VDDL_V": need(blocks, "vddl_v")[0],
        "VSSH_V": need(blocks, "vssh_v")[0],
    }

    # one cell in each state, from a tile holding that state
    for state, tile in ((0, "a"), (1, "b")):
        rails = {"VDDV": f"vt{tile}", "VSSV": "vba" if tile == "a" else "vbbt", "VFB": f"vf{tile}",
                 "VNW": f"vn{tile}", "BIT": f"bit_{tile}"}
        for mode, prefix in (("IDLE", "idle"), ("RET", "ret")):
            for rail, name in rails.items():
                if mode == "IDLE" and rail in ("VSSV", "VFB"):
                    continue
                found[f"CELL_{mode}_{rail}_{state}"] = draw(prefix, name) / CELLS_PER_TILE

    # switches and CTRL driver
    for mode, prefix in (("IDLE", "idle"), ("RET", "ret")):
        found[f"SWITCH_{mode}_VDDA"] = draw(prefix, "vswa")
        found[f"SWITCH_{mode}_VDDV"] = draw(prefix, "vswt")
        found[f"SWITCH_{mode}_VDD"] = draw(prefix, "vswd")
        found[f"CTRL_{mode}_VDDL"] = draw(prefix, "vctl")
        found[f"CTRL_{mode}_VNW"] = draw(prefix, "vctn")
        found[f"CTRL_{mode}_VDD"] = draw(prefix, "vctd")
    found["SWITCH_RET_VSSV"] = draw("ret", "vswb")
    for mode, prefix in (("IDLE", "idle"), ("RET", "ret")):
        found[f"SWITCH_{mode}_VDDL"] = draw(prefix, "vswl")
        found[f"SWITCH_{mode}_VSSH"] = draw(prefix, "vswh")

    # one column's precharge and clamps, less what enters the tiles
    found["COLUMN_IDLE_VDD"] = (draw("idle", "vpcd") - draw("idle", "bit_all")) / COLUMNS_PER_RUN
    found["COLUMN_RET_VDD"] = draw("ret", "vpcd") / COLUMNS_PER_RUN
    found["COLUMN_RET_VSSH"] = (draw("ret", "vpcs") - draw("ret", "bit_all")) / COLUMNS_PER_RUN

    # timing and energy
    clock_to_wlen, wlen_to_sae = need(control, "clk_to_wlen_ps", "sae_after_wlen_ps")
    sense = max(need(senseamp, "sae_q_rise_ns", "sae_q_fall_ns"))
    found["T_ACCESS_NS"] = (clock_to_wlen + wlen_to_sae) / 1000 + sense
    found["T_VFB_ENTRY_NS"], found["T_RAIL_WAKE_NS"] = need(energy, "vfb_entry_ns", "rail_wake_ns")
    found["E_ENTRY_PJ"], found["E_WAKE_PJ"] = need(energy, "entry_pj", "wake_pj")
    return found


def near(measured, expected, share=0.03):
    """A known answer read within its share of the expected value."""
    return abs(measured - expected) <= share * abs(expected)


def standby_parameters(periphery, island, sequencer, vdd, window):
    """Standby parameters of the domain's periphery, the sequencer and the
    island, after the known answers of the periphery run."""
    def draw(mode, name):
        return need(periphery, f"{mode}{window}_{name}")[0]

    # known answers: 1 Gohm in each mode, and 1 pF ramped with VDD
    for mode in ("idle", "ret"):
        known = draw(mode, "vkr")
        if not near(known, vdd / 1e9):
            raise SimulationError(f"the 1 Gohm known answer read {known:.4g} A in {mode}{window} at {vdd:.4g} V")
    known_pj = need(periphery, "known_pj")[0]
    expected_pj = 0.5 * vdd ** 2
    if not near(known_pj, expected_pj):
        raise SimulationError(f"1 pF ramped to {vdd:.4g} V took {known_pj:.4g} pJ, not {expected_pj:.4g} pJ")
    if need(periphery, "island_held")[0] != 1:
        raise SimulationError("the island did not hold retention while VDD returned, or held it after wake")

    # The excess power left at the end of the recharge window, kept up for
    # as long again, must be small beside the recharge.
    recharge, tail, settled = need(periphery, "recharge_pj", "recharge_tail_nw", "recharge_settled_nw")
    if recharge <= 0 or (tail - settled) * 500e-9 * 1e3 > 0.02 * recharge:
        raise SimulationError(f"VDD's recharge of {recharge:.4g} pJ had not settled: {tail:.4g} nW at the "
                              f"window's end against {settled:.4g} nW")

    island_nw, vddao_v, clamp_pa = need(island, "island_nw", "vddao_v", "clamp_pa")
    return {
        "DOMAIN_IDLE_VDD":   draw("idle", "vdd"),
        "DOMAIN_IDLE_VSSH":  draw("idle", "vclp"),
        "DOMAIN_RET_VDD":    draw("ret", "vdd"),
        "DOMAIN_RET_VSSH":   draw("ret", "vclp"),
        "DOMAIN_OFF_VSSH":   1e-12 * clamp_pa,
        "ISLAND_IDLE_VDDAO": draw("idle", "vddao"),
        "ISLAND_RET_VDDAO":  draw("ret", "vddao"),
        "ISLAND_OFF_VDDAO":  1e-9 * island_nw / vddao_v,
        "SEQUENCER_VDD":     1e-9 * need(sequencer, "stopped_nw")[0] / vdd,
        "E_RECHARGE_PJ":     recharge,
    }


def write_parameters(found, path):
    """The parameters as one macro of named overrides for the model."""
    pairs = ", ".join(f".{name}({value:.9g})" for name, value in found.items())
    Path(path).write_text("// written by sawram/modelbench.py\n"
                          f"`define SAWRAM_MODEL_PARAMETERS {pairs}\n")


# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------

MODEL_FIGURES = ("model_idle_nw", "model_retention_nw", "model_periphery_idle_nw",
                 "model_periphery_retention_nw", "model_entry_pj", "model_wake_pj",
                 "model_wake_ns", "model_standby_idle_nw", "model_standby_retention_nw",
                 "model_domain_idle_nw", "model_island_idle_nw", "model_island_retention_nw",
                 "model_recharge_pj", "model_read_errors",
                 *(f"model_standby_{mode}_{supply}_nw" for mode in ("idle", "retention") for supply in SUPPLIES))


def run_model(folder, name):
    """Compile and run the figures testbench with folder/name.svh; its figures."""
    build = Path(folder, name)
    build.mkdir(parents=True, exist_ok=True)
    Path(build, "model_params.svh").write_text(Path(folder, f"{name}.svh").read_text())
    sources = [ROOT / "rtl/sawram_seq.sv", ROOT / "model/sawram_model.sv", ROOT / "bench/model/figures_tb.sv"]
    compile_step = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(build), "-s", "figures_tb",
                                   "-o", str(build / "figures.vvp"), *map(str, sources)],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise SimulationError(f"model did not compile: {compile_step.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", str(build / "figures.vvp")], capture_output=True, text=True,
                                timeout=300)
    text = simulation.stdout + simulation.stderr
    (build / "figures.log").write_text(text)
    if simulation.returncode != 0:
        raise SimulationError(f"model run {name} ended with exit code {simulation.returncode}")
    found = ngspice.figures(text)
    need(found, *MODEL_FIGURES)
    if found["model_read_errors"] != 0:
        raise SimulationError(f"model run {name} read back {found['model_read_errors']:.0f} wrong words")
    return found


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def compare(model, transistors, other_window):
    """The bench's figures from the model runs and the whole array."""
    idle, retention = model["model_idle_nw"], model["model_retention_nw"]
    array_retention = need(transistors, "retention_nw")[0]
    if array_retention <= 0 or idle <= retention:
        raise SimulationError(f"no leakage to compare: array {array_retention} nW, model idle {idle} nW, "
                              f"retention {retention} nW")
    window = max(abs(other_window[name] - model[name]) / abs(model[name])
                 for name in ("model_idle_nw", "model_retention_nw"))
    energy = model["model_entry_pj"] + model["model_wake_pj"]
    return {
        "leak_err_pct": 100 * abs(retention - array_retention) / array_retention,
        "bet_us": 1000 * energy / (idle - retention),
        "ratio_pct": 100 * retention / idle,
        "idle_nw": idle,
        "retention_nw": retention,
        "array_retention_nw": array_retention,
        "array_idle_nw": need(transistors, "idle_nw")[0],
        "periphery_idle_nw": model["model_periphery_idle_nw"],
        "periphery_retention_nw": model["model_periphery_retention_nw"],
        "entry_pj": model["model_entry_pj"],
        "wake_pj": model["model_wake_pj"],
        "wake_ns": model["model_wake_ns"],
        "window_pct": 100 * window,
    }


def standby(model, sequencer_nw):
    """The whole macro's standby figures from a model run, and the idle
    figures without the sequencer's stopped-clock leakage."""
    idle, retention = need(model, "model_standby_idle_nw", "model_standby_retention_nw")
    if retention <= 0 or idle <= retention:
        raise SimulationError(f"no standby saving: idle {idle} nW, retention with VDD off {retention} nW")

    # the total counts each supply pin only while it delivers
    pins = {}
    for mode, total in (("idle", idle), ("retention", retention)):
        net = need(model, *(f"model_standby_{mode}_{supply}_nw" for supply in SUPPLIES))
        counted = sum(max(value, 0.0) for value in net)
        if abs(counted - total) > 1e-4 * total:
            raise SimulationError(f"standby {mode} of {total:.6g} nW is not its pins' {counted:.6g} nW")
        pins |= {f"standby_{mode}_{supply}_nw": value for supply, value in zip(SUPPLIES, net)}

    # The sequencer sits on VDD alone, whose net is far above it in idle.
    if sequencer_nw < 0 or sequencer_nw >= pins["standby_idle_vdd_nw"]:
        raise SimulationError(f"the sequencer's {sequencer_nw:.6g} nW does not fit VDD's "
                              f"{pins['standby_idle_vdd_nw']:.6g} nW in idle")
    entry, wake, recharge = need(model, "model_entry_pj", "model_wake_pj", "model_recharge_pj")
    return {
        "bet_macro_us": 1000 * (entry + wake + recharge) / (idle - retention),
        "standby_idle_nw": idle,
        "standby_retention_nw": retention,
        "standby_ratio_pct": 100 * retention / idle,
        "standby_idle_no_sequencer_nw": idle - sequencer_nw,
        "standby_ratio_no_sequencer_pct": 100 * retention / (idle - sequencer_nw),
        **pins,
        "domain_idle_nw": need(model, "model_domain_idle_nw")[0],
        "island_idle_nw": need(model, "model_island_idle_nw")[0],
        "island_retention_nw": need(model, "model_island_retention_nw")[0],
        "recharge_pj": recharge,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs, and the model "
                                                 "against the whole array's retention leakage")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"modelbench: signoff's run settings are missing: {error}", file=sys.stderr)
        return 1

    try:
        initial = array_ic(folder, vdd)
        results = {}
        for name, deck in DECKS.items():
            text = prepare(deck, header, netlist, initial)
            if name == "sequencer":
                text = stopped_clock_only(text)
            if name == "senseamp":
                text = column_run_only(text)
            text = ngspice.run(text, folder, name, minutes=20)
            results[name] = ngspice.figures(text)
        runs = [results[name] for name in ("blocks", "energy", "control", "senseamp")]
        standby_runs = [results[name] for name in ("periphery", "island", "sequencer")]

        # known answer of the block runs
        known_v, known_i = need(results["blocks"], "known_v", "ret1_vknown")
        if not near(known_i, known_v / 1e9):
            raise SimulationError(f"the 1 Gohm known answer read {known_i:.4g} A at {known_v:.4g} V")

        models = {}
        for window in (1, 2):
            found = parameters(*runs, vdd, window) | standby_parameters(*standby_runs, vdd, window)
            write_parameters(found, folder / f"window{window}.svh")
            models[window] = run_model(folder, f"window{window}")
        figures = compare(models[2], results["array"], models[1])
        if figures["window_pct"] > 1:
            raise SimulationError(f"the model's leakage differs by {figures['window_pct']:.2f} % between windows")
        sequencer_nw = need(results["sequencer"], "stopped_nw")[0]
        macro, other_window = standby(models[2], sequencer_nw), standby(models[1], sequencer_nw)
        for name in ("standby_idle_nw", "standby_retention_nw"):
            if abs(other_window[name] - macro[name]) > 0.01 * macro[name]:
                raise SimulationError(f"the model's {name} differs by more than 1 % between windows")

        # the whole macro's break-even beside the array's
        printed = {}
        for name, value in figures.items():
            printed[name] = value
            if name == "bet_us":
                printed |= macro
    except (SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
