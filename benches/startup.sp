* startup: the bias chain loaded by the real idac and every tail (core and replica), from en and
* from a 100 us supply ramp
*
* Run 1: vdda steady, en rises at t_en with a boost pulse of 2 us (32 clocks of the 16 MHz bench clock, the
*        length the bias chain needs: while boost is high the idac's master is buffered, docs/blocks.md); the
*        analog supply current settles to within 1% of its final value, and the deck prints t_tail_us, the
*        time from en until a probe tail unit's current stays within 1% of its final value.
* Run 2: vdda ramps from 0 in 100 us with en high (tied to the ramping supply through a kit
*        buffer on it), boost low; the current settles within 1% after the ramp ends.
* The DAC code is the mid code (32) from kit buffers. meas.bench_post startup prints
* t_start_en_us, t_start_ramp_us and t_start_us, the worse of the two.
* Before run 1, a plain .op of the same circuit with en high (its DC value) and boost low: the chain must have
* one operating point, the running one (its start-up holds no state that only a transient sets); the deck
* prints op_tail_err_pct, the probe tail's current at that .op against run 1's final value (-100 if the .op
* found the zero-current state).
.include spice/iselp.spice
.include spice/iselp_bias.spice
.include spice/iselp_core.spice
.include spice/iselp_replica.spice
.param ramp=0 t_en=1u t_boost=2u t_ramp=100u t_stop=110u

vdda vdda 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vdrv vdrv 0 {vdd}
* en, boost and the code bits from kit buffers: in run 2 the en buffer sits on the ramping supply
ven  en_s 0 dc {vdd} pwl(0 {vdd*ramp} {t_en} {vdd*ramp} {t_en+1n} {vdd})
xden en_s 0 0 en_sup en_sup en sky130_fd_sc_hd__buf_2
ven_sup en_sup 0 pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
vbst bst_s 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd*(1-ramp)} {t_en+t_boost} {vdd*(1-ramp)} {t_en+t_boost+1n} 0)
xdbst bst_s 0 0 vdrv vdrv boost sky130_fd_sc_hd__buf_2
vb5  b5_s 0 {vdd}
xdb5 b5_s 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_1
xdb4 0 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_1
xdb3 0 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_1
xdb2 0 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_1
xdb1 0 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_1
xdb0 0 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_1

* the references and inputs at the common mode, through their source impedances
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
rinp vcm vinp 1k
rinn vcm vinn 1k

xbch  en boost b5 b4 b3 b2 b1 b0 bias vdda 0 iselp_bias
xcore vinp vinn voutp voutn vcm bias en vdda 0 iselp_core
* the replica's tails load `bias` too; it is off (its en low), as it is outside a search
xrep  vcm vcm vcm vcm vcm bias 0 0 0 0 rep_p rep_n vdda 0 iselp_replica
* a probe tail unit (the current every tail carries), its drain at a fixed 0.9 V
xmtp tp bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtp tp 0 0.9
cpgap voutp 0 100f
cpgan voutn 0 100f

.tran 5n {t_stop} 0 20n

* gear integration: trapezoidal integration leaves a slowly decaying error in a source's
* current after each step (seen as a false 1% drift in this bench)
.option method=gear

.control
set num_threads=1
op
let itp_op = i(vtp)
run
wrdata start_en.dat -i(vdda) v(en)
* the tail current from en (t_en = 1 us) to within 1% of its final value (at 109.9 us); 0 if it never
* leaves the band after en
meas tran itp_fin find i(vtp) at=109.9u
let etp = abs(i(vtp)/itp_fin - 1)
meas tran etp_max max etp from=1u to=109.9u
let t_tail_us = 0
if etp_max > 0.01
  meas tran ttp when etp=0.01 cross=last from=1u to=109.9u
  let t_tail_us = (ttp - 1u)*1e6
end
print t_tail_us
let op_tail_err_pct = (op1.itp_op/itp_fin - 1)*100
print op_tail_err_pct
alterparam ramp=1
reset
run
wrdata start_ramp.dat -i(vdda) v(vdda)
* batch mode would run the .tran card again after this block
quit
.endc
