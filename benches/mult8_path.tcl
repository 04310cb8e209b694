# ============================================================================
# mult8_path.tcl    Longest array path of mult8 in OpenSTA
# ============================================================================
# Written by hand beside benches/mult8_path.sp and run by
# `python -m vela_carry.studies.mult8_path`. No wire load and no derate.

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit_lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $kit_lib
read_liberty $root/lib/vela_carry_slow_1p08V_125C.lib
read_verilog $root/block/mult8/mult8.v
read_verilog $root/benches/mult8_path.v
link_design  mult8_path

# ----------------------------------------------------------------------------
# Clock, driver and input edge
# ----------------------------------------------------------------------------

# The driver's input slew is the 20 to 80 % time of the deck's ramp. The
# port's arrival then holds only the load-dependent part of buf_4's delay,
# and the delay is counted from the port, as in the deck.
create_clock -name clk -period 8.0 [get_ports clk]
set inputs   [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X \
                 -input_transition_rise 0.0966 -input_transition_fall 0.0966 $inputs
set_input_delay  0.0 -clock clk $inputs

# ----------------------------------------------------------------------------
# Longest path
# ----------------------------------------------------------------------------

puts "mult8_path: longest"
report_checks -path_delay max -path_group clk -fields {slew cap input_pins} -digits 4

# ----------------------------------------------------------------------------
# Path of the deck
# ----------------------------------------------------------------------------

# Side inputs at the deck's levels, which pick the same Liberty arc at each
# stage as the longest path does
set held {
    u_core/u_pp_1_6/A      1
    u_core/u_first_6/A     1
    u_core/u_save1_5/A     0    u_core/u_save1_5/CI    0
    u_core/u_save2_4/A     0    u_core/u_save2_4/CI    1
    u_core/u_save3_3/A     0    u_core/u_save3_3/CI    1
    u_core/u_save4_2/A     0    u_core/u_save4_2/CI    1
    u_core/u_save5_1/A     0    u_core/u_save5_1/CI    1
    u_core/u_save6_0/A     0    u_core/u_save6_0/CI    1
    u_core/u_final_0/A     1
    u_core/u_final_1/A     0    u_core/u_final_1/B     1
    u_core/u_final_2/A     0    u_core/u_final_2/B     1
    u_core/u_final_3/A     0    u_core/u_final_3/B     1
    u_core/u_final_4/A     0    u_core/u_final_4/B     1
    u_core/u_final_5/A     0    u_core/u_final_5/B     1
    u_core/u_final_6/A     0    u_core/u_final_6/B     1
    u_core/u_p_14/RESET_B  1
}
foreach {pin level} $held {
    set_case_analysis $level [get_pins $pin]
}

# Every pin of the deck's path with its edge, from the port to D
set path {
    rise  u_port_b1/A            rise  u_port_b1/X
    rise  u_core/u_pp_1_6/B      rise  u_core/u_pp_1_6/X
    rise  u_core/u_first_6/B     fall  u_core/u_first_6/S
    fall  u_core/u_save1_5/B     fall  u_core/u_save1_5/S
    fall  u_core/u_save2_4/B     rise  u_core/u_save2_4/S
    rise  u_core/u_save3_3/B     fall  u_core/u_save3_3/S
    fall  u_core/u_save4_2/B     rise  u_core/u_save4_2/S
    rise  u_core/u_save5_1/B     fall  u_core/u_save5_1/S
    fall  u_core/u_save6_0/B     fall  u_core/u_save6_0/CO
    fall  u_core/u_final_0/B     fall  u_core/u_final_0/CO
    fall  u_core/u_final_1/CI    fall  u_core/u_final_1/CO
    fall  u_core/u_final_2/CI    fall  u_core/u_final_2/CO
    fall  u_core/u_final_3/CI    fall  u_core/u_final_3/CO
    fall  u_core/u_final_4/CI    fall  u_core/u_final_4/CO
    fall  u_core/u_final_5/CI    fall  u_core/u_final_5/CO
    fall  u_core/u_final_6/CI    rise  u_core/u_final_6/S
}
set through [list -rise_from [get_ports {b[1]}]]
foreach {edge pin} $path {
    lappend through -${edge}_through [get_pins $pin]
}
lappend through -rise_to [get_pins u_core/u_p_14/D]

puts "mult8_path: deck"
report_checks -path_delay max {*}$through -fields {slew cap input_pins} -digits 4
