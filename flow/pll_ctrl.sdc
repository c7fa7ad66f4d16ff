current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 16.0 [get_ports ref_clk]
create_clock -name fb -period 8.0 [get_ports fb]
create_clock -name pclk -period 5.0 [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# bus interface
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 1.5 -clock pclk $bus_inputs
set_input_delay -min 0.0 -clock pclk $bus_inputs
set_output_delay -max 1.5 -clock pclk [get_ports {prdata[*] icp[*]}]
set_output_delay -min 0.0 -clock pclk [get_ports {prdata[*] icp[*]}]

# sampler flags
# the sampler moves them on the falling edge of the trimmed reference, which the duty code and the
# corner place from the middle of the ref_clk cycle to past its end, so they enter through
# flag_sync. they keep a bound and no hold check, as rst_n does
set flag_inputs [get_ports {early_r early_f inwin}]
set_input_delay 0.0 -clock ref_clk $flag_inputs
set_max_delay 5.0 -ignore_clock_latency -from $flag_inputs
set_false_path -hold -from $flag_inputs

# window flags
# the comparators move them only after a win_en strobe from this domain, and the sequencer reads
# them two cycles after it
set window_inputs [get_ports {win_lo win_hi}]
set_input_delay -max 12.0 -clock ref_clk $window_inputs
set_input_delay -min 0.2 -clock ref_clk $window_inputs

# dn_late comes from a sampler flop on the falling fb edge
set_input_delay -max 1.0 -clock fb -clock_fall [get_ports dn_late]
set_input_delay -min 0.1 -clock fb -clock_fall [get_ports dn_late]

# controls to the analog blocks
# wake is retimed by the realign flop on the ref2x edge that follows the falling ref_clk edge,
# so half a reference period is left outside for every control
set control_outputs [get_ports {bias_en en preset wake win_en band[*] duty[*] rel[*]}]
set_output_delay -max 8.0 -clock ref_clk $control_outputs
set_output_delay -min 0.0 -clock ref_clk $control_outputs

# hold and locked are judged against fb, because the fb domain must reach the pump while
# ref_clk may be stopped. the sequencer's share comes through the ref_clk to fb bound below
set_output_delay -max 2.0 -clock fb [get_ports {hold locked}]
set_output_delay -min 0.0 -clock fb [get_ports {hold locked}]

# asynchronous reset
# rst_n is released through reset_sync in the ref_clk and pclk domains, and straight into the
# fb domain while the divider is held in reset, so it keeps a bound and no hold check
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clock domain crossings
# every crossing passes a two-flop synchroniser, the fb count in gray code. each is bounded by
# the shorter period of its two clocks, which keeps the gray bus within one count and the status
# snapshot settled before its request has been synchronised
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks pclk]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks pclk]
