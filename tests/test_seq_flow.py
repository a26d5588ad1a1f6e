# ============================================================================
# test_seq_flow.py  report parsing and worst slack of the sequencer flow
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import seq_flow  # noqa: E402
from seq_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / f"seq_flow_{name}").read_text()


def timing(name):
    return seq_flow.slacks(text(f"timing_{name}.rpt"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_slacks_are_read_with_their_sign():
    assert timing("slow") == pytest.approx((1.2343, 0.3644), abs=1e-6)
    assert timing("fast_late") == pytest.approx((-0.25, 0.5), abs=1e-6)
    assert timing("slow_early") == pytest.approx((3.0, -0.03), abs=1e-6)


def test_worst_takes_setup_from_slow_and_hold_from_fast():
    found = seq_flow.worst({"slow": timing("slow"), "fast": timing("fast")})
    assert found == pytest.approx((1.2343, 0.0954), abs=1e-6)


def test_worst_takes_setup_from_fast_and_hold_from_slow():
    found = seq_flow.worst({"slow": timing("slow_early"), "fast": timing("fast_late")})
    assert found == pytest.approx((-0.25, -0.03), abs=1e-6)


def test_worst_does_not_depend_on_corner_order():
    corners = {"fast": timing("fast"), "slow": timing("slow")}
    assert seq_flow.worst(corners) == seq_flow.worst(dict(reversed(corners.items())))


def test_no_corner_fails():
    with pytest.raises(FlowError):
        seq_flow.worst({})


@pytest.mark.parametrize("name", ["untimed", "truncated", "unannotated", "unclocked"])
def test_a_report_that_cannot_give_a_slack_fails(name):
    with pytest.raises(FlowError):
        timing(name)


def test_an_empty_timing_report_fails():
    with pytest.raises(FlowError):
        seq_flow.slacks("")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_router_count_is_the_last_iteration():
    assert seq_flow.router_violations(text("route_drc.rpt"), text("route.log")) == 2
    assert seq_flow.router_violations(text("route_clean.rpt"), text("route_clean.log")) == 0


def test_router_report_and_log_must_agree():
    with pytest.raises(FlowError):
        seq_flow.router_violations(text("route_clean.rpt"), text("route.log"))


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowError):
        seq_flow.router_violations(text("route_clean.rpt"), "")


def test_kit_drc_counts_markers():
    assert seq_flow.kit_drc_violations(text("kit_drc.lyrdb")) == 3
    assert seq_flow.kit_drc_violations(text("kit_drc_clean.lyrdb")) == 0


def test_garbled_kit_drc_report_fails():
    with pytest.raises(FlowError):
        seq_flow.kit_drc_violations(text("kit_drc_garbled.lyrdb"))
    with pytest.raises(FlowError):
        seq_flow.kit_drc_violations("<report-database></report-database>")


def test_route_checks_add_antennas_and_open_nets():
    assert seq_flow.route_checks(text("route_checks.rpt")) == 3


def test_garbled_route_checks_fail():
    with pytest.raises(FlowError):
        seq_flow.route_checks(text("route_checks_garbled.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.read(tmp_path / "timing.rpt")
