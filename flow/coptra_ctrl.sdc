# times in ps, loads in fF (asap7 Liberty units)
current_design coptra_ctrl

set clk_period 4000
# fastest divided ring clock, 375 MHz, while the loop acquires
set fb_period 2666.667

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [get_ports {rst_n early late reg_addr* reg_wdata* reg_we}]
set code_outputs [get_ports {band* integ* prop*}]
set other_outputs [get_ports {reg_rdata* ratio* div_rst ring_hold lock lock_lost gear cal_done cal_fail}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
# each output drives one kit cell's input and its wire, a few fF (estimate)
set_load 4 [all_outputs]

# Detector decisions leave on the rising edge of clk_ref and are captured on
# its falling edge. Clock-to-output of the bbpd bench in the sign-off run at
# commit a317f6d (schematic): 97.0 ps worst at ss_hot, 31.2 ps fastest at ff_cold.
set_input_delay -clock clk_ref -max 97 [get_ports {early late}]
set_input_delay -clock clk_ref -min 31 [get_ports {early late}]

# register bus, written from the clk_ref domain with a quarter of the cycle
# left for its wires (estimate)
set_input_delay -clock clk_ref -max 1000 [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay -clock clk_ref -min 0 [get_ports {reg_addr* reg_wdata* reg_we}]

# Reset is asserted asynchronously and released through the two-flop
# synchroniser, so it keeps its recovery bound but has no removal check.
set_input_delay -clock clk_ref 1000 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The codes leave on the falling edge and drive the banks' switch gates
# through kit cells. The banks get 1.5 ns before the next reference edge.
set_output_delay -clock clk_ref -max 1500 $code_outputs
set_output_delay -clock clk_ref -min 0 $code_outputs
set_output_delay -clock clk_ref -max 1000 $other_outputs
set_output_delay -clock clk_ref -min 0 $other_outputs

# The Gray count crosses into clk_ref through gray_meta and gray_sync. Its
# bits must arrive within one fb_clk period of each other so that a sample
# is never more than one count off, so the crossing keeps a max delay of one
# period from the launching clock pin. Hold is timed as usual.
set_max_delay $fb_period -ignore_clock_latency \
  -from [get_clocks fb_clk] -to [get_pins {detector.gray_meta*/D}]

# The synchronised reset is released into the feedback counter with no
# relation to fb_clk. A first count that is off should do no harm, because
# the detector uses only differences of counts taken after the loop starts;
# no bench has shown it.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb_clk]
