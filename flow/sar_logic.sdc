set clk_period 833.333

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# digital side of the chip
# It launches on the rising edge and gets 30% of the period for its own logic and wiring.
# The minimum of 0 lets its registers change right at the edge, so input hold is repaired here.
set digital_inputs [get_ports {start test_mode code_sdi code_load rst_n}]
set_input_delay -clock clk -max 250 $digital_inputs
set_input_delay -clock clk -min 0 $digital_inputs

set digital_outputs [get_ports {code[*] done comp_out}]
set_output_delay -clock clk -max 250 $digital_outputs
set_output_delay -clock clk -min 0 $digital_outputs

# comparator decision
# The latch fires at the falling edge and comp is sampled at the next rising edge. The
# budget of 400 ns leaves nearly all of the low half to a slow regeneration, and the
# logic gets the last 16.7 ns.
set_input_delay -clock clk -clock_fall -max 400 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# switch controls
# The DAC settles while clk is high, and dp and dn also change at the falling edge in a
# test frame (apply). Each output is held to the edge of either polarity that follows its
# launch, with 396.667 ns of the half period left outside, so the logic must settle within
# 20 ns of its own edge. The falling-edge lines come last with -add_delay, because a later
# line without it drops them.
set switch_outputs [get_ports {track dp[*] dn[*]}]
set_output_delay -clock clk -max 396.667 $switch_outputs
set_output_delay -clock clk -min 0 $switch_outputs
set_output_delay -clock clk -clock_fall -add_delay -max 396.667 $switch_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0 $switch_outputs
