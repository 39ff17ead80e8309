# ------------------------------------------------------------------------------------------------
# powcal_ctrl.sdc  the logic's two clocks, its ports and the synchroniser's bound
# ------------------------------------------------------------------------------------------------
current_design powcal_ctrl

# clocks
# ref: the 100 MHz reference. fb: the divider's output, which the search counts at up to the ring over
# 16 (292 MHz in band 0 at the fast corner); 3.1 ns covers it. The two are asynchronous.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb -period 3.1 [get_ports fb]
set_clock_uncertainty 0.1 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# The fb edge count crosses to ref_clk and the reference's own count to fb, each Gray-coded: the path
# into the first synchroniser stage is bounded by one fb period, so that a bus's skew stays below one
# fb edge. The watchdog's flag takes the same bound into ref_clk's synchroniser. It also gates cpen,
# locked, ready and rdata after their flip-flops, which matters only while the reference is stopped,
# so those paths are not timed against ref_clk. The fb domain's reset is released in its own domain.
set_max_delay 3.1 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 3.1 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
set_false_path -from [get_clocks fb] -to [all_outputs]

# ports
# Register inputs come from the tile's logic on ref_clk, inwin from the detector 8 ns into the cycle;
# outputs go to the analog core's static inputs and the tile's logic.
set inputs [list [get_ports rst_n] [get_ports inwin] [get_ports wr] [get_ports addr*] [get_ports wdata*]]
set_input_delay 2.0 -clock ref_clk $inputs
set_output_delay 2.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
