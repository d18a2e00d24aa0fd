set clk_period 16.667

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.2 [get_ports {clk pd}]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# pd comes from the chip's power control, a fifth of a period after the clock
set_input_delay 3.3 -clock clk [get_ports pd]

# pd is asynchronous. Its release reaches the gated registers while their clock is stopped,
# and the synchroniser's first stage resolves it, so a bound on its tree replaces recovery and removal.
set_max_delay -ignore_clock_latency 8.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Each enable drives the first inverter of a positive switch cell and of its negative twin, about
# 6 fF of gate, through up to 600 um of wire across the eight arrays of core_diff at about
# 0.12 fF/um, so each output gets 80 fF, twice beitone's. The gate drivers and the column's
# settling take half the period, which leaves the other half to the enables.
set outputs [all_outputs]
set_load 0.08 $outputs
set_output_delay -max [expr {$clk_period / 2}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
