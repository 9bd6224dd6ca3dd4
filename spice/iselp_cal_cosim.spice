* iselp_cal: the calibration logic's simulation model for the benches (hand-written).
* rtl/iselp_cal.sv in its bench wrapper benches/cosim/iselp_cal_cosim.sv, run by Icarus inside
* ngspice's d_cosim; `make logic` builds build/iselp_cal_cosim.vvp. In a plain deck signoff
* replaces $ROOT/... with a link in the run's folder; meas/main_bench.py does the same (ngspice
* lowers the case of sim_args, so a path with capitals can't stand here). The logic draws no supply current here: its power comes from the
* routed netlist (flow bench). Logic levels reach the analog through the top level's kit cells.
*
* Inputs pass adc_bridges with one threshold at half of vccd (in_low = in_high, so a slow edge
* passes no unknown state, which Verilog would count as two edges). Outputs leave through
* dac_bridges at 0 / vccd with kit-like edges. vccd is the corner's .param, equal to the vccd
* node's voltage.
*
* Icarus's engine (libvvp) runs once per ngspice process, so only a run's first analysis has
* the logic: a later .op, .ac or .noise finds none. A bench that needs the held code in such an
* analysis runs it in a run of its own with the logic's held-state model
* (spice/iselp_cal_held.spice); the calibration transient is the first analysis of its run.

.subckt iselp_cal clk rst_n en cal cmp code5 code4 code3 code2 code1 code0 boost pol rep_en
+ rep_rst rep_pre rep_chop cmp_clk locked range_err vccd vssd

* input buffers: 100 ps, about a kit input stage
abin [clk rst_n en cal cmp] [d_clk d_rst_n d_en d_cal d_cmp] cal_in
.model cal_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=100p fall_delay=100p

* the logic: one input vector {clk rst_n en cal cmp} and one output vector
* {code[5:0] boost pol rep_en rep_rst rep_pre rep_chop cmp_clk locked range_err}, MSB first;
* delay 350 ps is about a kit flop's clock-to-output at typical
acal [d_clk d_rst_n d_en d_cal d_cmp]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_boost d_pol d_rep_en d_rep_rst d_rep_pre d_rep_chop
+ d_cmp_clk d_locked d_range_err] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/iselp_cal_cosim.vvp"]
+ delay=350p

* output drivers: 0 / vccd, 100 ps edges
about [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_boost d_pol d_rep_en d_rep_rst d_rep_pre d_rep_chop
+ d_cmp_clk d_locked d_range_err]
+ [code5 code4 code3 code2 code1 code0 boost pol rep_en rep_rst rep_pre rep_chop cmp_clk
+ locked range_err] cal_out
.model cal_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f
+ t_rise=100p t_fall=100p

.ends iselp_cal
