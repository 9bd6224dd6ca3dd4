# iselp_cal: one clock, clk, the 16 MHz bench clock. Read by the ORFS flow (flow/config.mk, and
# again after the clock tree by flow/post_cts.tcl) and by meas/flow.py's STA, one Liberty corner a
# session. Drivers and loads are the kit cells around the logic at the top level (spice/iselp.spice).
source /opt/signoff/sdc.tcl

set period 62.5
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
# the bench clock's jitter and the top level's clock buffer: 0.2 ns late, 0.05 ns early
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late (the project's sign-off derate)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers: the top level's kit buffers on the pins into the logic (spice/iselp.spice)
set async_in [get_ports {rst_n en cal}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n cal cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]

# ---- loads: each output's kit buffers (A pin 2.1 fF for buf_1 and clkbuf_1, 1.7 fF for buf_2, tt
# Liberty) and 10 fF for about 100 um of wire to them
set_load 0.0138 [get_ports {code[*]}]                 ;# buf_2 to the pin and buf_1 to the DAC
set_load 0.0117 [get_ports {locked range_err}]        ;# buf_2 to the pin
set_load 0.0142 [get_ports rep_pre]                   ;# two buf_1: the replica and the comparator's az
set_load 0.0121 [get_ports {boost pol rep_en rep_rst rep_chop cmp_clk}]  ;# buf_1 (clkbuf_1 for cmp_clk)

# ---- port budgets from the registers' mean clock arrival ('-clock clk' before the tree)
set outside [at_mean_arrival clk]

# rst_n, en and cal are asynchronous to clk: en and cal pass two-flop synchronisers, and all three
# clear flops asynchronously and open or close the clock gate. 20% of the period bounds their
# arrival at every endpoint (synchroniser, clear, gate) within one clock. No hold or removal
# relation to clk exists for them: an edge at any time is the synchronisers' to resolve.
set_input_delay {*}$outside [expr {0.2 * $period}] $async_in
# asynchronous inputs: no hold or removal check (see above)
set_false_path -hold -from $async_in

# cmp comes from the comparator's NAND latch, which cmp_clk (a flop of this block) starts at one
# clock edge; the logic samples it at the next one. Late: cmp_clk's output and buffer (about 2 ns)
# and the decision at 1 mV, 1.9 ns at ss_cold and 22 ns before its fix (docs/failures.md); 40 ns
# leaves a smaller input its longer decision and the logic 20 ns. Early: it changes no sooner than
# cmp_clk's clock-to-output and the latch after that edge: 1 ns.
set_input_delay {*}$outside -max 40.0 [get_ports cmp]
set_input_delay {*}$outside -min 1.0 [get_ports cmp]

# Outputs drive analog switches, the DAC and the pins, none of which samples them on clk: 20% of
# the period for the top level's buffer and wire, and no hold requirement beyond the clock edge.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
