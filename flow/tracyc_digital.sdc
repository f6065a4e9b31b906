set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs

# each output drives one sg13g2_buf_1 of the IP top and its wire
set_load 0.01 $outputs

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# CMP settles within 200 ns of the rising edge that starts a strobe cycle: the strobe's
# level shifter takes at most 50 ns and the decision at most 100 ns. The falling edge takes it.
set_input_delay {*}$outside -max 200 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# The switch lines change on both edges, so every output is held to 20 ns from the edge
# that launches it, against both edges. A delay set without -add_delay drops those of the
# other edge, so the falling edge comes last.
set output_settle 20
set_output_delay {*}$outside -max [expr {$clk_period / 2 - $output_settle}] $outputs
set_output_delay {*}$outside -min 0 $outputs
set_output_delay {*}$outside -max [expr {$clk_period / 2 - $output_settle}] -clock_fall -add_delay $outputs
set_output_delay {*}$outside -min 0 -clock_fall -add_delay $outputs

# RST_N is asynchronous and reaches only the two synchroniser stages. Its input delay
# merely gives it a clock; the maximum delay binds in place of the recovery check, and
# removal is not checked.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
