# Predictor timing at 2 MHz (wideband)

current_design predictor

set clk_period 500

# LCLK rises to capture dec and falls to step the counter. The fall is placed
# at the shortest capture-to-update spacing simulated on clkgen (26.93 ns at
# ff, 1.62 V, 85 C), so the DOUT-to-counter paths get no more than that.
set update_edge 26.93
create_clock -name lclk -period $clk_period -waveform [list 0 $update_edge] [get_ports lclk]

# Comparator decision
# dec settles at least 27.23 ns (the shortest capture delay) before the
# capture edge, and holds until the comparator fires again, at most 46.88 ns
# (the longest capture delay) before the next one.
set_input_delay -max [expr {$clk_period - 27.23}] -clock lclk [get_ports dec]
set_input_delay -min [expr {$clk_period - 46.88}] -clock lclk [get_ports dec]

# RST_N is released with no relation to LCLK and held over many cycles, so
# its recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# DAC switches
# Every output must reach the switches 50 ns after the update edge, which
# leaves 155.4 - 50 = 105.4 ns of the shortest update margin for the bottom
# plates. Against the next capture edge that is 500 - 26.93 - 50 = 423.07 ns.
set dac_budget 50
set_output_delay [expr {$clk_period - $update_edge - $dac_budget}] -clock lclk [all_outputs]

# One sky130_fd_sc_hd__buf_4 input (pF, the largest over the corners)
set_load 0.00243 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
