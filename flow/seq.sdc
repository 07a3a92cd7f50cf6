current_design seq

# CLOCK
set clock_period 125.0
create_clock -name CLK -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks CLK]
set_clock_transition 1.0 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK PD}]
set_input_delay [expr {0.2 * $clock_period}] -clock CLK [get_ports PD]

# CLOCK GATE
# PD is asynchronous to CLK and can change in either clock phase. A rising PD
# resets every flop while it cuts the clock pulse short, and the early edge of
# a falling PD is absorbed by the release synchroniser. The gating check that
# OpenSTA infers on clock_gate is therefore false, and repairing it put tens of
# ns of delay cells on PD. OpenSTA ignores set_disable_inferred_clock_gating,
# so a false path through the gate pin is used instead.
set_false_path -from [get_ports PD] -through [get_pins clock_gate/A_N]

# OUTPUTS
set_load 0.05 [get_ports {PDA CLAMP READY}]
set_output_delay [expr {0.2 * $clock_period}] -clock CLK [get_ports {PDA CLAMP READY}]
