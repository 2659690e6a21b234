# bf_encoder: clk is CLK_E; therm[*] are the SR outputs of the 31 latches on CLK_S.

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
# CLK_E comes from bf_clk's clkbuf_4
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
# read again after the tree (flow/post_cts.tcl)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE: 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER INPUTS, referred to clk at the port: each SR output moves after CLK_E by
# CLK_E's lead over CLK_S plus the latch's decision.
set therm [get_ports {therm[*]}]
# each driven by the latch's SR NAND
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $therm
# max: the specification's 3 ns decision limit + lead 0.340 ns at ss_cold
# (signoff sim signoff/binflash.toml clk_timing --corner ss_cold, 2026-12-22; slice extracted, bf_clk schematic)
set_input_delay -clock clk -max 3.34 $therm
# min: earliest SR change 0.457 ns after CLK_E at ff_hot, full-scale overdrive (same bench,
# --corner ff_hot), less 57 ps of margin; the crossing ff_cold_high gives 0.618 ns
# (signoff sim benches/crossings.toml clk_timing --corner ff_cold_high)
set_input_delay -clock clk -min 0.40 $therm

# RESET: asserted asynchronously; released off the system's clock like any input, so
# the flops' recovery and removal are timed against this delay
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# OUTPUTS: d[*] leave the output register for a register on the next clk edge,
# assumed 2 ns of setup and wire outside, hold 0; 10 fF each, as in the ramp bench
set_output_delay -clock clk -max 2.0 [get_ports {d[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*]}]
set_load 0.010 [get_ports {d[*]}]
