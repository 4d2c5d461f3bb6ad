current_design hibsar_ctrl

set clk_period 12.5

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]

# The clock may have 45 % to 55 % duty, so each half-cycle path is given
# 5.625 ns instead of 6.25 ns.
set_clock_uncertainty -setup 0.625 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 0.625 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator
# The latch decides within 3 ns after cmp_clk rises and is captured at the
# falling edge. It resets as soon as cmp_clk falls, so its hold is counted from
# that edge with no delay. Both are timed from the cmp_clk pin, which carries
# the clock tree's latency.
set comparator [get_ports {cmp_p cmp_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $comparator
set_input_delay -max 3.0 -clock clk -reference_pin [get_ports cmp_clk] $comparator
set_input_delay -min 0.0 -clock clk -clock_fall -reference_pin [get_ports cmp_clk] -add_delay $comparator

# asynchronous and quasi-static inputs
# pd, cal and cal_load enter two-flop synchronisers, and rst_n only clears the
# reset synchroniser. cal_word_in is held for four cycles from the rising
# cal_load and taken at the third rising edge after it. None of them has a
# hold check, and a bound of 5 ns keeps their wires short.
set asynchronous [get_ports {rst_n pd cal cal_load cal_word_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $asynchronous
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# analog drive
# The DAC's settling row is judged 5 ns after the switch edge, so every drive
# output must arrive that long before cmp_clk rises, and none may change before
# it rises.
set drive [get_ports {pre track top_rst sleep tsg_en tsg_pulse up_p[*] up_n[*] down_bar_p[*] down_bar_n[*] hold_bar_p[*] hold_bar_n[*]}]
set_load 0.03 $drive
set_output_delay -max 5.0 -clock clk -reference_pin [get_ports cmp_clk] $drive
set_output_delay -min 0.0 -clock clk -reference_pin [get_ports cmp_clk] $drive

# comparator clock, tail and reset gates
set_load 0.04 [get_ports cmp_clk]

# chip side, half a period left for the chip's own logic
set chip [get_ports {dout[*] dvalid raw[*] cal_word[*] cal_busy cal_fail}]
set_load 0.02 $chip
set_output_delay -max [expr {$clk_period / 2}] -clock clk $chip
set_output_delay -min 0.0 -clock clk $chip
