# =============================================================================
# sawram_seq.sdc  mode sequencer constraints
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# -----------------------------------------------------------------------------
# Retention request
# -----------------------------------------------------------------------------

# ret may come from a register on either edge of clk, so half a period is left
# for the outside and no hold margin is assumed from it.
set_input_delay -clock clk -max 5.0 [get_ports ret]
set_input_delay -clock clk -min 0.0 [get_ports ret]

# -----------------------------------------------------------------------------
# Always-on inputs
# -----------------------------------------------------------------------------

# vdd_ok and ret_ack come from the island on VDDAO with no relation to clk, and
# each enters a two-stage synchroniser. They get the bounds of ret, which leave
# the first stage the same budget and keep the ports timed for check_setup.
set_input_delay -clock clk -max 5.0 [get_ports {vdd_ok ret_ack}]
set_input_delay -clock clk -min 0.0 [get_ports {vdd_ok ret_ack}]

# -----------------------------------------------------------------------------
# Outputs to the gate drivers
# -----------------------------------------------------------------------------

# The outputs leave on the falling edge and must have settled through the gate
# drivers 2 ns before the next rising edge starts an access.
set_output_delay -clock clk -max 2.0 [all_outputs]

# wl_en and clamp are not synchronised in the control block. They must reach it
# after the fall of CLK has passed its clock gate (about 0.3 ns at the slow
# corner), so every output is held 0.4 ns past the falling edge.
set_output_delay -clock clk -clock_fall -min -0.4 -add_delay [all_outputs]

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------

# rst_n asserts at any time and clears every register through its reset pin,
# an arc the timer does not follow. Its release is bounded to half a period, so
# every register sees it in the same phase of clk and only the synchroniser can
# catch it at an edge. Until the synchroniser lets go, the state and output
# registers have their reset values at D, and ret_sampled and the second stages
# of vdd_ok and ret_ack are not read before the third falling edge. The zero
# input delay just gives the port a clock. The bound replaces the recovery
# check, and removal is not checked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
