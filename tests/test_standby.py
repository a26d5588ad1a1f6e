# ============================================================================
# test_standby.py  standby power windows
# ============================================================================
from pathlib import Path

import pytest

from sawram import standby
from sawram.readback import ReadbackError, Waves

CASES = Path(__file__).resolve().parent / "cases"
WINDOWS = {"idle": [10.0, 20.0], "retention": [30.0, 40.0]}


def windows_case():
    return Waves(CASES / "standby_windows.txt")


def test_window_powers_have_known_answers():
    found = standby.power_figures(windows_case(), WINDOWS)
    assert found["idle_vdd_nw"] == pytest.approx(120.0, rel=1e-6)
    assert found["idle_vdda_nw"] == pytest.approx(12.0, rel=1e-6)
    assert found["idle_vssh_nw"] == pytest.approx(-1.4, rel=1e-6)
    assert found["idle_nw"] == pytest.approx(133.2, rel=1e-6)
    assert found["retention_vdd_nw"] == pytest.approx(0.0, abs=1e-9)
    assert found["retention_vdda_nw"] == pytest.approx(3.6, rel=1e-6)
    assert found["retention_vddl_nw"] == pytest.approx(1.3, rel=1e-6)
    assert found["retention_nw"] == pytest.approx(6.1, rel=1e-6)
    assert found["ratio_pct"] == pytest.approx(4.5796, rel=1e-4)
    assert found["island_share_pct"] == pytest.approx(19.672, rel=1e-4)


def test_a_ramp_averages_by_the_trapezoid_rule():
    waves = windows_case()
    assert standby.delivered(waves, "vdda", 30e-9, 35e-9) * 1e9 == pytest.approx(3.6, rel=1e-6)
    assert standby.delivered(waves, "vdda", 30e-9, 32.5e-9) * 1e9 == pytest.approx(3.0, rel=1e-6)


def test_a_sinking_supply_is_signed_and_left_out_of_the_total():
    found = standby.window(windows_case(), "idle", 10e-9, 20e-9)
    assert found["idle_vssh_nw"] < 0
    assert found["idle_nw"] == pytest.approx(sum(found[f"idle_{name}_nw"] for name in ("vdd", "vdda", "vddao", "vddl")))


def test_an_unsettled_window_fails():
    with pytest.raises(ReadbackError, match="not settled"):
        standby.power_figures(Waves(CASES / "standby_unsettled.txt"), WINDOWS)


def test_a_window_outside_the_run_fails():
    with pytest.raises(ReadbackError, match="no waveform"):
        standby.power_figures(windows_case(), WINDOWS | {"retention": [30.0, 50.0]})


def test_a_missing_supply_fails():
    with pytest.raises(ReadbackError, match=r"hold no v\(vdd\)"):
        standby.power_figures(Waves(CASES / "readback_ascending.txt"), {"idle": [1.0, 2.0], "retention": [3.0, 4.0]})


def test_missing_or_garbled_waves_fail(tmp_path):
    (tmp_path / "expected.json").write_text('{"windows": {}}')
    for waves in (tmp_path / "none.txt", CASES / "readback_garbled.txt"):
        assert standby.main([str(tmp_path / "expected.json"), "--waves", str(waves), "--vdd", "1.2"]) == 2


def test_both_stopped_windows_are_needed():
    with pytest.raises(ReadbackError, match="no idle or no retention"):
        standby.power_figures(windows_case(), {"idle": [10.0, 20.0]})
