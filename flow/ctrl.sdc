# ctrl constraints, in ps and fF

# Clocks
# The plan runs clk_div8 between 190 and 800 MHz, above the 550 MHz of the band
# set's top at 4.4 GHz, so clk_div8 is timed at 800 MHz and fb at the same ring
# (6.4 GHz) divided by 10, high for the three ring cycles after each reload.
set ring_period 156.25
create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name fb -period [expr {10 * $ring_period}] \
  -waveform [list 0 [expr {3 * $ring_period}]] [get_ports fb]
create_clock -name clk_div8 -period [expr {8 * $ring_period}] [get_ports clk_div8]

# Clock domains
# Every crossing passes a two-flop toggle synchroniser, a Gray count or a word
# held still from its toggle until it is loaded, so the clocks are unrelated.
set_clock_groups -asynchronous -group refclk -group fb -group clk_div8

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets, a fifth of the clock period on each side
set budget 0.2
set_input_delay [expr {$budget * 4000}] -clock refclk [get_ports {state[*]}]
set_input_delay [expr {$budget * 10 * $ring_period}] -clock fb [get_ports bb]
set_input_delay [expr {$budget * 8 * $ring_period}] -clock clk_div8 \
  [get_ports {rst_n ratio[*] preset_* mon_win[*] mon_min[*] mon_max[*]}]
set_output_delay [expr {$budget * 10 * $ring_period}] -clock fb [get_ports {p[*] s[*]}]
set_output_delay [expr {$budget * 8 * $ring_period}] -clock clk_div8 \
  [get_ports {band[*] fine[*] icp[*] cp_en bias_fast lock lol cal_fail ratio_bad fine_rail_* mon_count[*] mon_flag}]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]
