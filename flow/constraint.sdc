# SAR FSM constraints

current_design sar_fsm

# Clock
set period 10000
create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate for on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load at the analog boundary
set asynchronous_inputs [get_ports {en comp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $asynchronous_inputs
set_load 0.02 [all_outputs]

# Asynchronous inputs
# EN and the comparator change at any time and each lands on a two-flop
# synchroniser, so a clocked budget means nothing. They keep a 5 ns bound to
# the first stage, which catches a stray detour, and no hold or removal check.
set_input_delay 0 -clock CLK $asynchronous_inputs
set_max_delay 5 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Registered outputs
# The DAC and the comparator settle over the two edges that follow each
# trial, so the logic is given a fifth of the period to drive them.
set_output_delay -max [expr {0.8 * $period}] -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]
