# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the sequencer
# ------------------------------------------------------------------------------

set period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {en trim_drv_in* trim_pa_in*}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n releases at any time. The reset synchronizer and the second trim load
# absorb a recovery miss, so its delay is only bounded to half a period and
# removal is not timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]
