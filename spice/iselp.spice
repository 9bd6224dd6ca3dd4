* iselp: the whole circuit (hand-written top level).
*
* The analog blocks on vdda/vssa; the calibration logic (iselp_cal) and its sky130_fd_sc_hd
* interface cells on vccd. In simulation iselp_cal is the d_cosim model of the RTL
* (spice/iselp_cal_cosim.spice, included by the benches); in silicon it is the synthesised
* block. The en pin switches the analog itself (through xben), so power-down does not wait for
* the logic's clock.

.subckt iselp vinp vinn voutp voutn vcm vref clk rst_n en cal locked range_err code5 code4 code3 code2 code1 code0 vdda vssa vccd

* ---- pins into the logic (kit buffers on vccd)
xbclk  clk   vssa vssa vccd vccd clk_l   sky130_fd_sc_hd__clkbuf_1
xbrst  rst_n vssa vssa vccd vccd rstn_l  sky130_fd_sc_hd__buf_1
xben   en    vssa vssa vccd vccd en_l    sky130_fd_sc_hd__buf_2
xbcal  cal   vssa vssa vccd vccd cal_l   sky130_fd_sc_hd__buf_1

xcal clk_l rstn_l en_l cal_l cmp_l c5 c4 c3 c2 c1 c0 boost_l pol_l repen_l reprst_l reppre_l repchop_l cmpclk_l locked_l rerr_l vccd vssa iselp_cal

* ---- logic outputs to the pins
xoc5   c5 vssa vssa vccd vccd code5 sky130_fd_sc_hd__buf_2
xoc4   c4 vssa vssa vccd vccd code4 sky130_fd_sc_hd__buf_2
xoc3   c3 vssa vssa vccd vccd code3 sky130_fd_sc_hd__buf_2
xoc2   c2 vssa vssa vccd vccd code2 sky130_fd_sc_hd__buf_2
xoc1   c1 vssa vssa vccd vccd code1 sky130_fd_sc_hd__buf_2
xoc0   c0 vssa vssa vccd vccd code0 sky130_fd_sc_hd__buf_2
xolk   locked_l vssa vssa vccd vccd locked    sky130_fd_sc_hd__buf_2
xoer   rerr_l   vssa vssa vccd vccd range_err sky130_fd_sc_hd__buf_2

* ---- logic outputs to the analog (kit buffers on vccd; vccd = vdda at every corner)
xab5   c5 vssa vssa vccd vccd b5 sky130_fd_sc_hd__buf_1
xab4   c4 vssa vssa vccd vccd b4 sky130_fd_sc_hd__buf_1
xab3   c3 vssa vssa vccd vccd b3 sky130_fd_sc_hd__buf_1
xab2   c2 vssa vssa vccd vccd b2 sky130_fd_sc_hd__buf_1
xab1   c1 vssa vssa vccd vccd b1 sky130_fd_sc_hd__buf_1
xab0   c0 vssa vssa vccd vccd b0 sky130_fd_sc_hd__buf_1
xabst  boost_l   vssa vssa vccd vccd boost    sky130_fd_sc_hd__buf_1
xapol  pol_l     vssa vssa vccd vccd pol      sky130_fd_sc_hd__buf_1
xaren  repen_l   vssa vssa vccd vccd rep_en   sky130_fd_sc_hd__buf_1
xarst  reprst_l  vssa vssa vccd vccd rep_rst  sky130_fd_sc_hd__buf_1
xapre  reppre_l  vssa vssa vccd vccd rep_pre  sky130_fd_sc_hd__buf_1
xachp  repchop_l vssa vssa vccd vccd rep_chop sky130_fd_sc_hd__buf_1
xacck  cmpclk_l  vssa vssa vccd vccd cmp_clk  sky130_fd_sc_hd__clkbuf_1
* the comparator's auto-zero follows the precharge (az = rep_pre)
xaaz   reppre_l  vssa vssa vccd vccd cmp_az   sky130_fd_sc_hd__buf_1
* the analog enable follows the en pin directly
xaen   en_l      vssa vssa vccd vccd en_a     sky130_fd_sc_hd__buf_1
* the comparator's decision back to the logic
xbcmp  cmp_p     vssa vssa vccd vccd cmp_l    sky130_fd_sc_hd__buf_1

* ---- bias: reference, DAC and the master of the tail units
xbch   en_a boost b5 b4 b3 b2 b1 b0 bias vdda vssa iselp_bias

* ---- the filter
xcore  vinp vinn voutp voutn vcm bias en_a vdda vssa iselp_core

* ---- calibration: ladder, replica integrator, comparator (on only while rep_en)
xlad   vref rep_en pol vs_p vs_n vth_p vth_n vdda vssa ladder
xrep   vs_p vs_n vth_p vth_n vcm bias rep_rst rep_pre rep_chop rep_en rep_p rep_n vdda vssa iselp_replica
xcmp   cmp_clk cmp_az rep_en rep_p rep_n vcm cmp_p cmp_n vdda vssa comparator
* estimated wire load: the ladder's taps to the replica (about 100 um each)
cwvsp  vs_p  vssa 10f
cwvsn  vs_n  vssa 10f
cwthp  vth_p vssa 10f
cwthn  vth_n vssa 10f
.ends iselp
