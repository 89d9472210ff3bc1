current_design sakmix_seq

set clk_period 1.6666

# clock
create_clock -name clk -period $clk_period [get_ports clk]

# The flow repairs against the slow corner; the routed timing is read again at
# each corner alone, with that corner's delay (SEQ_DELAY_NS).
if {[info exists ::env(SEQ_DELAY_NS)]} {
  set seq_delay $::env(SEQ_DELAY_NS)
} else {
  set seq_delay 0.75
}

# A transient of the retime schematic alone, drivers loaded, kept the old phase
# when the data rose 20 ps (ff_cold) or 30 ps (ss_cold) after clk. The 0.2 ns
# taken here leaves the rest for clock skew between the two blocks.
set retime_hold 0.2

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# retime register input and the wire to it, estimated
set_load 0.02 [all_outputs]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n range_hi}]

# The co-simulation moves phase and adc_en seq_delay after the clock pin,
# so the routed clock-to-output must not be longer at the same corner.
set_output_delay -max [expr {$clk_period - $seq_delay}] -clock clk [all_outputs]
set_output_delay -min [expr {-$retime_hold}] -clock clk [all_outputs]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
