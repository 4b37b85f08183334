current_design lift_ctrl

# CLOCK
create_clock -name clk18 -period 1000 [get_ports clk]

# INPUTS
# The comparators fire on strobe and sense_strobe, which this block launches, so their
# outputs move at the earliest a clock-to-output plus a latch delay after a clk edge.
set decisions [get_ports {cmp_out on_pass off_pass}]
set_input_delay -max 500 -clock clk18 $decisions
set_input_delay -min 10 -clock clk18 $decisions

# The search holds every flop in its reset state until the synchroniser releases, so the
# release of rst_n needs no recovery or removal check.
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
