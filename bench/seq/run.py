#!/usr/bin/env python3
# ============================================================================
# run.py  sequencer testbench and reset test under Icarus
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
SEQUENCER = "rtl/sawram_seq.sv"
MODEL = "model/sawram_model.sv"
RUN_SECONDS = 60

STATES = ["RESET", "ACTIVE", "GATE", "ISOLATE", "SCHMITT", "CUT",
          "RETAIN", "RELEASE", "RESTORE", "SETTLE", "NORMAL"]

CASES = ([f"{state}_{kind}" for state in STATES for kind in ("pulse", "hold")]
         + [f"reset_{state}" for state in STATES[1:]]
         + [f"domain_reset_{state}" for state in STATES[1:]]
         + ["write_on_ret_edge", "read_on_ret_edge", "long_retention",
            "power_up_ack_low", "power_up_ack_high", "wake_waits", "wake_withdrawn",
            "random_1", "random_2", "random_reset", "random_domain"])


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# log parsing
# ---------------------------------------------------------------------------

FAIL = re.compile(r"seq_tb: FAIL \d+\.\d{3} ns (\S+) (\w+): .+")
INFO = re.compile(r"seq_tb: info (\S+): .+")
SUMMARY = re.compile(r"seq_tb: case (\S+) cycles (\d+) failures (\d+)")
MODEL_LOSS = re.compile(r"\s*\d+ sawram_model: contents lost, .+")
UNKNOWN = re.compile(r"seq_reset: unknown \d+\.\d{3} ns (\w+) = [01xzXZ]")
RESET_SUMMARY = re.compile(r"seq_reset: samples (\d+) unknown_outputs (\d+)")


def lines_of(log):
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"no log {log}")
    text = log.read_text()
    if not text.strip():
        raise BenchError(f"{log.name}: empty log")
    return log.name, text.rstrip("\n").split("\n")


def case_failures(log, name):
    """Failures of one testbench case, and their count by check."""
    source, lines = lines_of(log)
    checks = {}
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise BenchError(f"{source}:{number}: output after the summary line")
        if match := FAIL.fullmatch(line):
            if match[1] != name:
                raise BenchError(f"{source}:{number}: failure of case {match[1]} in case {name}")
            checks[match[2]] = checks.get(match[2], 0) + 1
        elif match := SUMMARY.fullmatch(line):
            summary = match
        elif match := INFO.fullmatch(line):
            if match[1] != name:
                raise BenchError(f"{source}:{number}: note of case {match[1]} in case {name}")
        elif not MODEL_LOSS.fullmatch(line):
            raise BenchError(f"{source}:{number}: unparsed line: {line!r}")
    if summary is None:
        raise BenchError(f"{source}: no summary line for case {name}")
    if summary[1] != name:
        raise BenchError(f"{source}: summary of case {summary[1]}, expected {name}")
    if int(summary[2]) == 0:
        raise BenchError(f"{source}: case {name} sampled no cycle")
    failures = int(summary[3])
    if failures != sum(checks.values()):
        raise BenchError(f"{source}: summary gives {failures} failures, "
                         f"the log lists {sum(checks.values())}")
    return failures, checks


def unknown_outputs(log):
    source, lines = lines_of(log)
    listed = 0
    summary = None
    for number, line in enumerate(lines, 1):
        if summary is not None:
            raise BenchError(f"{source}:{number}: output after the summary line")
        if UNKNOWN.fullmatch(line):
            listed += 1
        elif match := RESET_SUMMARY.fullmatch(line):
            summary = match
        else:
            raise BenchError(f"{source}:{number}: unparsed line: {line!r}")
    if summary is None:
        raise BenchError(f"{source}: no summary line")
    if int(summary[1]) == 0:
        raise BenchError(f"{source}: no output sampled")
    unknown = int(summary[2])
    if unknown != listed:
        raise BenchError(f"{source}: summary gives {unknown} unknown outputs, the log lists {listed}")
    return unknown


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def compile_top(top, sources, work):
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_SECONDS)
    (work / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, arguments, log):
    command = [tool("vvp"), "-n", str(image), *arguments]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log.name}: vvp still running after {RUN_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{log.name}: vvp exited with {result.returncode}")
    return log


def run_testbench(work):
    image = compile_top("tb_seq", [str(BENCH / "tb_seq.sv"), SEQUENCER, MODEL], work)
    table = []
    total = 0
    for name in CASES:
        log = work / f"{name}.log"
        failures, checks = case_failures(simulate(image, [f"+case={name}"], log), name)
        total += failures
        by_check = " ".join(f"{check}:{count}" for check, count in sorted(checks.items()))
        table.append(f"{name:<20} {failures:>8}  {by_check}".rstrip())
        if failures:
            print(f"seq_tb: {name}: {failures} failures ({log})", file=sys.stderr)
    (work / "seq_tb.txt").write_text("case                 failures  by check\n" + "\n".join(table) + "\n")
    return total


def run_reset_test(work):
    image = compile_top("tb_reset", [str(BENCH / "tb_reset.sv"), SEQUENCER], work)
    return unknown_outputs(simulate(image, [], work / "reset.log"))


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seq_tb"
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    broken = False
    for name, run in (("failures", run_testbench), ("unknown_outputs", run_reset_test)):
        try:
            figures[name] = run(work)
        except (BenchError, OSError, subprocess.SubprocessError) as error:
            print(f"seq_tb: {name} not measured: {error}", file=sys.stderr)
            broken = True
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 2 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
