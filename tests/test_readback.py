# ============================================================================
# test_readback.py  read data, access time and wake time from waveforms
# ============================================================================
import json
from pathlib import Path

import pytest

from sawram import readback

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
EDGE_NS = 10.05


def expected():
    return json.loads((CASES / "readback_expect.json").read_text())


def figures(name):
    return readback.figures(readback.Waves(CASES / f"{name}.txt"), expected(), VDD)


def test_access_time_is_the_last_bit_after_the_rising_edge():
    found = figures("readback_ascending")
    assert found["errors"] == 0
    assert found["t_access_ns"] == pytest.approx(13.5 - EDGE_NS, abs=1e-3)


def test_access_time_picks_the_slowest_bit_in_either_order():
    assert figures("readback_descending")["t_access_ns"] == pytest.approx(13.5 - EDGE_NS, abs=1e-3)
    assert figures("readback_slow")["t_access_ns"] == pytest.approx(15.0 - EDGE_NS, abs=1e-3)


def test_a_bit_that_never_toggles_fails_the_read():
    found = figures("readback_stuck")
    assert found["t_access_ns"] is None
    assert found["errors"] == 2    # wrong at the strobe, and never toggled


def test_a_wrong_word_counts_its_bits():
    wrong = expected()
    wrong["reads"][0]["word"] = 0x00FE
    del wrong["timed_cycle"]
    found = readback.figures(readback.Waves(CASES / "readback_ascending.txt"), wrong, VDD)
    assert found["errors"] == 1


def test_crossing_direction_is_respected():
    waves = readback.Waves(CASES / "readback_ascending.txt")
    assert waves.crossing("v(clk)", VDD / 2, 0, rising=True) == pytest.approx(10.05e-9, abs=1e-13)
    assert waves.crossing("v(clk)", VDD / 2, 0, rising=False) == pytest.approx(15.05e-9, abs=1e-13)


def test_missing_waves_fail(tmp_path):
    assert readback.main([str(CASES / "readback_expect.json"), "--waves", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 2


def test_garbled_waves_fail():
    assert readback.main([str(CASES / "readback_expect.json"), "--waves", str(CASES / "readback_garbled.txt"), "--vdd", "1.2"]) == 2


def test_a_read_never_written_fails(tmp_path):
    broken = expected()
    broken["reads"] = []
    with pytest.raises(readback.ReadbackError):
        readback.figures(readback.Waves(CASES / "readback_ascending.txt"), broken, VDD)


def retention(**changes):
    expected = json.loads((CASES / "readback_retention.json").read_text()) | changes
    return readback.figures(readback.Waves(CASES / "readback_retention.txt"), expected, VDD)


def test_retention_figures_have_known_answers():
    found = retention()
    assert found["errors"] == 0
    assert found["vfb_err_mv"] == pytest.approx(20.0, abs=0.5)
    assert found["vddv_err_mv"] == pytest.approx(5.0, abs=0.1)
    assert found["vssv_err_mv"] == pytest.approx(3.0, abs=0.1)
    assert found["hold_ns"] == pytest.approx(135.05, abs=0.1)
    assert found["t_wake_ns"] == pytest.approx(353.5 - 300.05, abs=0.01)


def test_a_hold_shorter_than_asked_is_an_error():
    assert retention(hold_ns=200.0)["errors"] == 1


# ---------------------------------------------------------------------------
# retention with VDD off
# ---------------------------------------------------------------------------

DOMAIN = {"vdd_fall_ns": 2.0, "vdd_up_ns": 8.0, "ok_high_ns": 9.0, "bounce_period_ns": 2.0}


def test_domain_off_figures_have_known_answers():
    found = readback.domain_off_figures(readback.Waves(CASES / "readback_domain_off.txt"), DOMAIN)
    assert found["vddv_exc_mv"] == pytest.approx(12.0, abs=0.01)
    assert found["vssv_exc_mv"] == pytest.approx(15.0, abs=0.01)
    assert found["vfb_exc_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["wl_max_mv"] == pytest.approx(80.0, abs=0.01)


def test_domain_off_windows_exclude_what_follows():
    later = readback.domain_off_figures(readback.Waves(CASES / "readback_domain_off.txt"),
                                        DOMAIN | {"vdd_up_ns": 9.0, "ok_high_ns": 10.0})
    assert later["vfb_exc_mv"] == pytest.approx(30.0, abs=0.01)
    assert later["wl_max_mv"] == pytest.approx(120.0, abs=0.01)


def test_domain_off_needs_its_vectors():
    waves = readback.Waves(CASES / "readback_ascending.txt")
    with pytest.raises(readback.ReadbackError):
        readback.domain_off_figures(waves, DOMAIN)


def test_domain_off_needs_samples_in_its_window():
    with pytest.raises(readback.ReadbackError):
        readback.domain_off_figures(readback.Waves(CASES / "readback_domain_off.txt"),
                                    {"vdd_fall_ns": 50.0, "vdd_up_ns": 60.0, "ok_high_ns": 70.0, "bounce_period_ns": 2.0})


def test_domain_off_matches_the_bounce_phase():
    # the 20 mV spike on every bounce edge counts once the phase is not matched
    waves = readback.Waves(CASES / "readback_domain_off.txt")
    assert readback.domain_off_figures(waves, DOMAIN | {"bounce_period_ns": 0.75})["vddv_exc_mv"] == pytest.approx(20.0, abs=0.01)


# ---------------------------------------------------------------------------
# a first read whose outputs may already hold some of its bits
# ---------------------------------------------------------------------------

def held_expectation(word):
    data = expected()
    data["reads"][0]["word"] = word
    return data


def test_held_bits_are_left_out_only_when_allowed():
    # bits 12 to 15 were high before and stay expected high; the waveform drops them, so they never rise
    waves = readback.Waves(CASES / "readback_ascending.txt")
    strict, untoggled = readback.settle_time(waves, held_expectation(0xF0FF), 0, None, VDD)
    assert strict is None and untoggled == 4
    timed, held = readback.settle_time(waves, held_expectation(0xF0FF), 0, None, VDD, held_ok=True)
    assert timed == pytest.approx(13.1 - EDGE_NS, abs=1e-3)
    assert held == 0


def test_a_read_that_holds_every_bit_cannot_be_timed():
    waves = readback.Waves(CASES / "readback_ascending.txt")
    assert readback.settle_time(waves, held_expectation(0xFF00), 0, None, VDD, held_ok=True) == (None, 1)


# ---------------------------------------------------------------------------
# bitline split at the macro's own SAE
# ---------------------------------------------------------------------------

def split_mv(name):
    expect = expected() | {"split_columns": 16}
    del expect["timed_cycle"]
    return readback.figures(readback.Waves(CASES / f"{name}.txt"), expect, VDD)["split_mv"]


def test_split_is_taken_when_sae_rises():
    # the smallest falling slope, 0.2 V/ns for 0.5 ns; at SAE's falling edge it would be 800 mV
    assert split_mv("readback_split_ascending") == pytest.approx(100.0, abs=0.5)


def test_split_picks_the_smallest_column_in_either_order():
    assert split_mv("readback_split_descending") == pytest.approx(100.0, abs=0.5)


def test_split_toward_the_wrong_data_is_negative():
    assert split_mv("readback_split_wrong_side") == pytest.approx(-190.0, abs=0.5)


def test_a_read_without_sae_has_no_split():
    assert split_mv("readback_split_no_sae") is None


def test_split_needs_every_bitline():
    waves = readback.Waves(CASES / "readback_ascending.txt")
    with pytest.raises(readback.ReadbackError):
        readback.split_at_sense(waves, expected() | {"split_columns": 16}, VDD)
