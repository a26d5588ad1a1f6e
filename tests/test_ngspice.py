# ============================================================================
# test_ngspice.py  printed figures and the rails arithmetic
# ============================================================================
import pytest

from sawram import ngspice, rails


def test_figures_read_meas_and_print_lines():
    text = "flip_a1             =  8.141545e-02\nqsnm_mv = 1.2e+02\nnoise line\n"
    assert ngspice.figures(text) == {"flip_a1": pytest.approx(0.08141545), "qsnm_mv": 120.0}


def test_a_failed_or_garbled_figure_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures("t_up = failed\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures("t_up = nan\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.need({"a": 1.0}, "a", "b")


def test_margin_is_the_least_of_four_in_either_order():
    found = {"flip_a1": 0.120, "flip_a0": -0.080, "flip_b0": 0.100, "flip_b1": -0.150}
    assert rails.margin(found) == pytest.approx(80.0)
    found = {"flip_a1": 0.070, "flip_a0": -0.080, "flip_b0": 0.100, "flip_b1": -0.150}
    assert rails.margin(found) == pytest.approx(70.0)
    found = {"flip_a1": 0.120, "flip_a0": -0.080, "flip_b0": 0.100, "flip_b1": -0.050}
    assert rails.margin(found) == pytest.approx(50.0)


def test_ratio_is_retention_over_idle():
    assert rails.ratio({"p_ret": 2e-12, "p_idle": 4e-11}) == pytest.approx(5.0)
    with pytest.raises(ngspice.SimulationError):
        rails.ratio({"p_ret": 2e-12, "p_idle": 0.0})


def test_unknown_corner_is_refused():
    with pytest.raises(ngspice.SimulationError):
        ngspice.header("nokit_corner")


def test_sweep_conditions_set_process_supply_and_temperature():
    hot = ngspice.header("ss_hot")
    assert "mos_ss" in hot and ".temp 85" in hot and "vdd=1.08" in hot
    cold = ngspice.header("fs_cold_high")
    assert "mos_fs" in cold and ".temp -20" in cold and "vdd=1.32" in cold
