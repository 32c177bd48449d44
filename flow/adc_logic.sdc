set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {rst_n en dh[*] dl[*] flash[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Each sub-ADC latch holds its decision for half a cycle, and the edge that captures it
# falls in the middle of that hold, so a decision is valid from 10 ns before to 10 ns after
# its edge. Odd stages and the flash are captured on the rise, even stages on the fall.
set rise_decisions [get_ports {dh[1] dh[3] dh[5] dl[1] dl[3] dl[5] flash[*]}]
set fall_decisions [get_ports {dh[2] dh[4] dh[6] dl[2] dl[4] dl[6]}]
set_input_delay {*}$outside -max 30.0 $rise_decisions
set_input_delay {*}$outside -min 10.0 $rise_decisions
set_input_delay {*}$outside -clock_fall -max 30.0 $fall_decisions
set_input_delay {*}$outside -clock_fall -min 10.0 $fall_decisions

# rst_n and en are asynchronous and reach only the synchronisers, whose outputs release every
# other flop and are timed as usual. A pin's path to its synchronisers is bounded in delay alone,
# with no clock relation and no hold check.
set controls [get_ports {rst_n en}]
set_input_delay {*}$outside 0.0 $controls
set_max_delay 10.0 -ignore_clock_latency -from $controls
set_false_path -hold -from $controls

# The pads have half a period, and so does cal_short, which must settle before the stage-1
# sampling edge at the fall of clk.
set_output_delay {*}$outside -max 20.0 [get_ports {code[*] cal_done cal_short}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] cal_done cal_short}]

# The stage-1 DAC takes its forced level once its latches have resolved, after the sampling
# edge, so the force outputs are needed at the fall.
set force_outputs [get_ports {force_en force_sel force_pol}]
set_output_delay {*}$outside -clock_fall -max 0.0 $force_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $force_outputs

# The flash's dither ladder settles to 0.1 mV within 17.4 ns of a cal_dither step at ss_cold,
# and the flash strobes at the fall, so cal_dither has 2.6 ns after the rise.
set_output_delay {*}$outside -clock_fall -max 17.4 [get_ports {cal_dither[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {cal_dither[*]}]
