# ============================================================================
# test_plots.py  datasheet figures from a small fake sign-off run
# ============================================================================
import shutil
from pathlib import Path

import pytest

from sawram import plots

CASES = Path(__file__).resolve().parent / "cases"
SPEC = Path("build/signoff/sawram/spec")
LABEL = "test run"


def copy(name, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(CASES / name, target)


def fake_run(root):
    """A run tree holding what the figures read, with one leakage log repeated at every corner."""
    spec = root / SPEC
    copy("plots_access.json", root / "bench/access.json")
    copy("plots_retention.json", root / "bench/retention.json")
    copy("plots_limits.toml", root / "signoff/sawram.limits.toml")
    for bench, corner in (("access", "slow_cold"), ("retention", "tt")):
        for kind, name in (("waves", "waves.txt"), ("post", "post.log"), ("run", "run.log")):
            copy(f"plots_{bench}_{kind}{Path(name).suffix}", spec / bench / corner / name)
    for corner in ("tt", "slow_cold", "fast_hot", "sf_hot", "fs_hot"):
        copy("plots_leakage.log", spec / "leakage" / f"{corner}_temp_85" / "run.log")
    return root


def draw(root, out):
    return plots.main([str(root), "--run", LABEL, "--out", str(out)])


def pictures(out):
    return sorted(path.name for path in out.glob("*.png")) if out.is_dir() else []


# ---------------------------------------------------------------------------
# a whole run
# ---------------------------------------------------------------------------

def test_a_whole_run_gives_four_small_figures(tmp_path):
    out = tmp_path / "doc"
    assert draw(fake_run(tmp_path / "run"), out) == 0
    assert pictures(out) == sorted(plots.NAMES)
    for name in plots.NAMES:
        image = (out / name).read_bytes()
        assert image.startswith(b"\x89PNG")
        assert len(image) < 150_000
    assert not list(out.glob(".*"))


# ---------------------------------------------------------------------------
# mode sequence, against the known answers of make_cases.py
# ---------------------------------------------------------------------------

# half-supply crossings (ns) of every signal but CLK in the entry, hold and wake panels
CROSSINGS = {
    "RET":       ([21.2],          [],               [491.2]),
    "VDD_OK":    ([],              [240.2, 420.2],   []),
    "RST_N":     ([],              [250.2, 380.2],   []),
    "VDD":       ([],              [270.0, 350.0],   []),
    "READY":     ([35.2],          [],               [545.2]),
    "RET_ACK":   ([160.2],         [],               [506.2]),
    "S1 (seq)":  ([145.2],         [],               [515.2]),
    "S1 (isl.)": ([145.7],         [],               [515.7]),
    "S2 (seq)":  ([155.2],         [250.7, 405.2],   [505.2]),
    "S2 (isl.)": ([155.7],         [],               [505.7]),
    "Q0":        ([],              [],               [550.5]),
}
# each signal's level at the start of each panel, as a fraction of VDD
STARTS = {
    "RET":       (0, 1, 1),
    "VDD_OK":    (1, 1, 1),
    "RST_N":     (1, 1, 1),
    "VDD":       (1, 1, 1),
    "READY":     (1, 0, 0),
    "RET_ACK":   (0, 1, 1),
    "S1 (seq)":  (1, 0, 0),
    "S1 (isl.)": (1, 0, 0),
    "S2 (seq)":  (0, 1, 1),
    "S2 (isl.)": (0, 1, 1),
    "Q0":        (1, 1, 1),
}
RAILS_HELD = {"VDDL": 0.65, "VSSH": 0.35, "V_FB": 0.63, "VDDV": 0.655, "VSSV": 0.345}


def crossings(times, values, level, rising=None):
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1 and rising is not False) or (v0 > level >= v1 and rising is not True):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_the_mode_sequence_has_its_known_answers(tmp_path):
    data = plots.sequence_data(fake_run(tmp_path / "run"))
    vdd = data["vdd"]
    assert vdd == 1.2
    assert data["corner"] == "tt (tt, 1.2 V, 27 \u00b0C)"
    assert data["request_ns"] == pytest.approx(500.05, abs=1e-6)
    assert data["wake_ns"] == 51.95
    assert data["vdd_off_ns"] == (260.0, 360.0)

    windows = [time for panel in data["panels"] for time in (panel["start"], panel["end"])]
    assert windows == pytest.approx([15.0, 200.2, 210.0, 450.0, 485.05, 565.0], abs=1e-6)

    names = [name for _, name in plots.LOGIC]
    for column, panel in enumerate(data["panels"]):
        traces = dict(zip(names, panel["logic"]))
        for name, expected in CROSSINGS.items():
            times, values = traces[name]
            assert times[0] >= panel["start"] and times[-1] <= panel["end"]
            assert crossings(times, values, vdd / 2) == pytest.approx(expected[column], abs=1e-3), (name, column)
            assert values[0] / vdd == pytest.approx(STARTS[name][column], abs=1e-3), (name, column)
        assert len(crossings(*traces["CLK"], vdd / 2, rising=True)) == (19, 24, 8)[column]

    held = data["panels"][1]
    for (times, values), (_, name, *_) in zip(held["rails"], plots.RAILS):
        assert min(values) == pytest.approx(RAILS_HELD[name], abs=1e-6), name
        assert max(values) == pytest.approx(RAILS_HELD[name], abs=1e-6), name


# ---------------------------------------------------------------------------
# broken runs draw nothing
# ---------------------------------------------------------------------------

def test_a_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    assert draw(tmp_path / "none", out) == 2
    assert "no sign-off run" in capsys.readouterr().err
    assert pictures(out) == []


def test_a_missing_bench_folder_fails(tmp_path, capsys):
    root = fake_run(tmp_path / "run")
    shutil.rmtree(root / SPEC / "leakage" / "fs_hot_temp_85")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert "fs_hot_temp_85" in capsys.readouterr().err
    assert pictures(out) == []


def test_waves_missing_a_vector_fail(tmp_path, capsys):
    root = fake_run(tmp_path / "run")
    waves = root / SPEC / "retention" / "tt" / "waves.txt"
    rows = [line.split() for line in waves.read_text().splitlines()]
    dropped = rows[0].index("v(xdut.vfb)")
    waves.write_text("\n".join(" ".join(row[:dropped] + row[dropped + 1:]) for row in rows) + "\n")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert "v(xdut.vfb)" in capsys.readouterr().err
    assert pictures(out) == []


@pytest.mark.parametrize("name", ["v(xdut.s2i)", "v(s1)", "v(rst_n)", "v(vdd_ok)", "v(ret_ack)", "v(vdd)"])
def test_retention_waves_missing_a_domain_vector_fail(tmp_path, capsys, name):
    root = fake_run(tmp_path / "run")
    waves = root / SPEC / "retention" / "tt" / "waves.txt"
    rows = [line.split() for line in waves.read_text().splitlines()]
    dropped = rows[0].index(name)
    waves.write_text("\n".join(" ".join(row[:dropped] + row[dropped + 1:]) for row in rows) + "\n")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert name in capsys.readouterr().err
    assert pictures(out) == []


def test_a_short_row_in_the_retention_waves_fails(tmp_path, capsys):
    root = fake_run(tmp_path / "run")
    waves = root / SPEC / "retention" / "tt" / "waves.txt"
    lines = waves.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    waves.write_text("\n".join(lines) + "\n")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert "waves.txt:101" in capsys.readouterr().err
    assert pictures(out) == []


@pytest.mark.parametrize("old, new, message", [
    (None,               None,               "retention.json"),
    ('"ok_high_ns"',     '"ok_high"',        "ok_high_ns"),
    ('"vdd_up_ns": 360', '"vdd_up_ns": 470', "outside VDD_OK's low time"),
])
def test_a_broken_retention_json_fails(tmp_path, capsys, old, new, message):
    root = fake_run(tmp_path / "run")
    path = root / "bench" / "retention.json"
    text = path.read_text()
    assert old is None or old in text
    path.write_text(text[:200] if old is None else text.replace(old, new))
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert message in capsys.readouterr().err
    assert pictures(out) == []


def test_garbled_waves_fail(tmp_path):
    root = fake_run(tmp_path / "run")
    waves = root / SPEC / "access" / "slow_cold" / "waves.txt"
    waves.write_text(waves.read_text().replace("1.080000", "1.08O000", 1))
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert pictures(out) == []


def test_a_failed_leakage_ratio_fails(tmp_path, capsys):
    root = fake_run(tmp_path / "run")
    copy("plots_leakage_failed.log", root / SPEC / "leakage" / "sf_hot_temp_85" / "run.log")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert "failed" in capsys.readouterr().err
    assert pictures(out) == []


def test_an_unprinted_access_time_fails(tmp_path, capsys):
    root = fake_run(tmp_path / "run")
    (root / SPEC / "access" / "slow_cold" / "post.log").write_text("errors = 0\n")
    out = tmp_path / "doc"
    assert draw(root, out) == 2
    assert "t_access_ns" in capsys.readouterr().err
    assert pictures(out) == []
