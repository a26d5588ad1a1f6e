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
