# ============================================================================
# ngspice.py  corner headers, batch runs and printed figures
# ============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"

# name, process, supply, temperature, rail error
CORNERS = {
    "tt":        ("tt", 1.20,  27, 0.00),
    "slow_cold": ("ss", 1.08, -20, 0.01),
    "fast_hot":  ("ff", 1.32,  85, -0.01),
    "sf_hot":    ("sf", 1.08,  85, 0.01),
    "fs_hot":    ("fs", 1.08,  85, 0.01),
}

# conditions of the rails sweep that are not sign-off corners
SWEEP = {
    "ss_hot":       ("ss", 1.08,  85, 0.01),
    "fs_cold_high": ("fs", 1.32, -20, 0.01),
}
CONDITIONS = CORNERS | SWEEP

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op")


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model and condition lines for one corner."""
    if corner not in CONDITIONS:
        raise SimulationError(f"unknown corner {corner!r}")
    process, vdd, temp, dvret = CONDITIONS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".temp {temp}",
        f".param vdd={vdd} dvret={dvret}",
        ".option method=gear reltol=1e-4",
    ]) + "\n"


def spiceinit(folder):
    """The start-up file that loads the kit's compiled device models."""
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", minutes=10):
    """Run one deck in folder; return the log text. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or FATAL.search(text):
        bad = FATAL.search(text)
        raise SimulationError(f"{deck}: " + (bad.group(0) if bad else f"exit code {done.returncode}"))
    return text


def figures(text):
    """{name: value} of every 'name = number' line; a name printed as failed or garbled raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if word.lower() == "failed":
            raise SimulationError(f"measure {name} failed")
        if word.lower().strip(",").lstrip("+-") in ("nan", "inf", "infinity"):
            raise SimulationError(f"{name} is {word}")
        number = NUMBER.fullmatch(word.rstrip(","))
        if not number:
            continue
        value = float(number[0])
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {word}")
        found[name] = value
    return found


def need(found, *names):
    """The named figures, in order; a missing one raises."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} was printed")
    return [found[name] for name in names]
