ISELP comparator in place: offset, decision time, input capacitance and kickback on the replica's plates
* Block bench of xschem/comparator.sch at one corner (signoff supplies models, temperature,
* seed, vdd, vccd, vcm). The comparator sits where the top level puts it: on the plates of the
* real iselp_replica (C_R, its ota and cmfb, its switches), which are its only source impedance.
* The replica's controls, az, en and the clock come from the logic's timing through kit cells on
* vccd (buf_1; clkbuf_1 for cmp_clk, as in spice/iselp.spice); outp drives the logic's input
* buffer. The ladder's taps are bench sources through the ladder's tap impedance (33 kohm for
* the Vth taps, 35 kohm for the Vs taps; ladder bench, string current 8.5 uA at vref = 1.2 V):
* the Vth taps give vcm +- vx/2, the Vs taps sit at vcm, so the ramp input is zero and the plates
* hold the precharge through the integration.
*
* A trial (as rtl/iselp_cal.sv runs one): settle with rep_rst = 1, precharge 0.5 us (rep_pre =
* rep_rst = 1, az = rep_pre), integrate 16 clocks of 62.5 ns (rep_rst = 0, rep_chop after 8),
* then cmp_clk high for one clock while the ota still drives C_R; the decision is read at the
* edge that ends the pulse. Each run starts from power-down (en = 0 for 0.1 us), settles 1.9 us,
* and runs one trial (three in the timing run).
*
* Search (one deck; alterparam and reset keep the mismatch sample):
*   vx = +-300 mV (a full Vth): the decisions must be 1 and 0; cin_ff comes from the charge that
*     the comparator's inputs draw from the plates when az ends (difference of the two pins over
*     the difference of their voltages, so the switches' own charge cancels)
*   vx = +-16 mV must decide 1 and 0, then 11 bisections of vx
*   the trip point: offset_mv is the plates' difference (inp - inn) at the rising clock edge in the
*     last run that decided 0 and the last that decided 1, averaged; vx_trip_mv is the precharge
*     difference there (the two differ by the replica's chopped drift and the charge sharing)
*   timing run: three trials at vx = trip - 1 mV, trip + 1 mV, trip - 1 mV: t_dec_ns is the slower
*     of outp rising and outp falling (cmp_clk 50% at the pin to outp 50%); kickback_mv is the
*     largest excursion of the plates' common mode from its value at the clock edge, over the
*     clock pulse (both decisions); i_on_ua is the comparator's supply current while it is on and
*     idle (settle window); i_pd_na its supply current in power-down (first 0.1 us).
* Nothing is printed unless every check of the search holds.

.option method=gear
.include spice/iselp_replica.spice

.param tclk = 62.5n t_en = 0.1u t0 = 2u ttr = 3.5625u tedge = 0.2n
.param vx0 = 0 vx1 = 0 vx2 = 0
* times that the control block reads: the first trial's clock edge and its read-out (just
* before the edge that ends the pulse), the charge window at az's end, the later trials' edges
.csparam tclk_c = {tclk}
.csparam vh_c = {vccd / 2}
.csparam tck0_c = {t0 + 1.5u}
.csparam tread0_c = {t0 + 1.5u + tclk - 1n}
.csparam tqa_c = {t0 + 0.5u - 10n}
.csparam tqb_c = {t0 + 0.5u + 150n}
.csparam tw1_c = {t0 + ttr + 1.5u - 5n}
.csparam tw2_c = {t0 + 2*ttr + 1.5u - 5n}
.csparam ti0_c = {t0 + ttr + 2u}
.csparam ti1_c = {t0 + ttr + 3u}

Vdd vdd 0 {vdd}
* the comparator's own supply (the same vdd), to measure its current alone
Vdc vddc 0 {vdd}
Vcc vccd 0 {vccd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k

* bias of the mid code (a PMOS master of two tail units fed 1.54 uA, as in benches/replica.sp)
ib    bias 0 1.54u
xmb0  bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1  bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder taps: Vth taps at vcm +- vx/2 for each trial, Vs taps at vcm (zero ramp input)
vthp_s thp_s 0 pwl(0 {vcm + vx0/2} {t0 + ttr - 1u} {vcm + vx0/2} {t0 + ttr - 1u + 1n} {vcm + vx1/2}
+ {t0 + 2*ttr - 1u} {vcm + vx1/2} {t0 + 2*ttr - 1u + 1n} {vcm + vx2/2})
vthn_s thn_s 0 pwl(0 {vcm - vx0/2} {t0 + ttr - 1u} {vcm - vx0/2} {t0 + ttr - 1u + 1n} {vcm - vx1/2}
+ {t0 + 2*ttr - 1u} {vcm - vx1/2} {t0 + 2*ttr - 1u + 1n} {vcm - vx2/2})
rthp thp_s vth_p 33k
rthn thn_s vth_n 33k
rvsp vcm_s vs_p 35k
rvsn vcm_s vs_n 35k
cwthp vth_p 0 10f
cwthn vth_n 0 10f

* the logic's controls (flop outputs with 0.2 ns edges), through kit cells on vccd as at the top level
* rep_en: on at t_en, for the whole run
ven_s  en_s 0 pwl(0 0 {t_en} 0 {t_en + tedge} {vccd})
* rep_pre and az: the precharge of each trial
vpre_s pre_s 0 pwl(0 0
+ {t0} 0 {t0 + tedge} {vccd} {t0 + 0.5u} {vccd} {t0 + 0.5u + tedge} 0
+ {t0 + ttr} 0 {t0 + ttr + tedge} {vccd} {t0 + ttr + 0.5u} {vccd} {t0 + ttr + 0.5u + tedge} 0
+ {t0 + 2*ttr} 0 {t0 + 2*ttr + tedge} {vccd} {t0 + 2*ttr + 0.5u} {vccd} {t0 + 2*ttr + 0.5u + tedge} 0)
* rep_rst: low from the end of the precharge to the end of the cmp_clk pulse
vrst_s rst_s 0 pwl(0 0 {t_en} 0 {t_en + tedge} {vccd}
+ {t0 + 0.5u} {vccd} {t0 + 0.5u + tedge} 0 {t0 + 1.5u + tclk} 0 {t0 + 1.5u + tclk + tedge} {vccd}
+ {t0 + ttr + 0.5u} {vccd} {t0 + ttr + 0.5u + tedge} 0 {t0 + ttr + 1.5u + tclk} 0 {t0 + ttr + 1.5u + tclk + tedge} {vccd}
+ {t0 + 2*ttr + 0.5u} {vccd} {t0 + 2*ttr + 0.5u + tedge} 0 {t0 + 2*ttr + 1.5u + tclk} 0 {t0 + 2*ttr + 1.5u + tclk + tedge} {vccd})
* rep_chop: high from the middle of the integration to the end of the cmp_clk pulse
vchp_s chp_s 0 pwl(0 0
+ {t0 + 0.5u + 8*tclk} 0 {t0 + 0.5u + 8*tclk + tedge} {vccd} {t0 + 1.5u + tclk} {vccd} {t0 + 1.5u + tclk + tedge} 0
+ {t0 + ttr + 0.5u + 8*tclk} 0 {t0 + ttr + 0.5u + 8*tclk + tedge} {vccd} {t0 + ttr + 1.5u + tclk} {vccd} {t0 + ttr + 1.5u + tclk + tedge} 0
+ {t0 + 2*ttr + 0.5u + 8*tclk} 0 {t0 + 2*ttr + 0.5u + 8*tclk + tedge} {vccd} {t0 + 2*ttr + 1.5u + tclk} {vccd} {t0 + 2*ttr + 1.5u + tclk + tedge} 0)
* cmp_clk: one clock, starting on the edge that ends the integration
vck_s  ck_s 0 pwl(0 0
+ {t0 + 1.5u} 0 {t0 + 1.5u + tedge} {vccd} {t0 + 1.5u + tclk} {vccd} {t0 + 1.5u + tclk + tedge} 0
+ {t0 + ttr + 1.5u} 0 {t0 + ttr + 1.5u + tedge} {vccd} {t0 + ttr + 1.5u + tclk} {vccd} {t0 + ttr + 1.5u + tclk + tedge} 0
+ {t0 + 2*ttr + 1.5u} 0 {t0 + 2*ttr + 1.5u + tedge} {vccd} {t0 + 2*ttr + 1.5u + tclk} {vccd} {t0 + 2*ttr + 1.5u + tclk + tedge} 0)
xben  en_s  0 0 vccd vccd en   sky130_fd_sc_hd__buf_1
xbpre pre_s 0 0 vccd vccd pre  sky130_fd_sc_hd__buf_1
xbaz  pre_s 0 0 vccd vccd az   sky130_fd_sc_hd__buf_1
xbrst rst_s 0 0 vccd vccd rst  sky130_fd_sc_hd__buf_1
xbchp chp_s 0 0 vccd vccd chop sky130_fd_sc_hd__buf_1
xbck  ck_s  0 0 vccd vccd cmp_clk sky130_fd_sc_hd__clkbuf_1

xrep  vs_p vs_n vth_p vth_n vcm bias rst pre chop en rep_p rep_n vdd 0 iselp_replica
* 0 V probes in the comparator's inputs: the charge it draws from the plates
vprp  rep_p cin_p 0
vprn  rep_n cin_n 0
xdut  cmp_clk az en cin_p cin_n vcm outp outn vddc 0 comparator
* the logic's input cell on outp (spice/iselp.spice: xbcmp)
xbo   outp 0 0 vccd vccd cmp_l sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(cmp_clk) v(rep_p) v(rep_n) v(outp) i(vprp) i(vprn) i(vdc)
* vectors stay with their plot: numbers that outlive a run are kept in shell variables
set ok = 1

* ---- runs 1 and 2: a full Vth each way; the input capacitance from the charge at az's end
alterparam vx0 = 0.3
reset
tran 0.1n 3.7u 0 0.5n
meas tran dbig1 find v(outp) at=$&tread0_c
meas tran qp1 integ i(vprp) from=$&tqa_c to=$&tqb_c
meas tran qn1 integ i(vprn) from=$&tqa_c to=$&tqb_c
meas tran vp1 find v(rep_p) at=$&tqb_c
meas tran vn1 find v(rep_n) at=$&tqb_c
let cin_v = 1e15 * (qp1 - qn1) / (vp1 - vn1)
set cin_s = "$&cin_v"
if dbig1 lt vh_c
  echo "fail: +300 mV read as 0"
  set ok = 0
end
alterparam vx0 = -0.3
reset
tran 0.1n 3.7u 0 0.5n
meas tran dbig0 find v(outp) at=$&tread0_c
if dbig0 gt vh_c
  echo "fail: -300 mV read as 1"
  set ok = 0
end

* ---- runs 3 and 4: the search's ends
set lo_s = -0.016
set hi_s = 0.016
alterparam vx0 = $lo_s
reset
tran 0.1n 3.7u 0 0.5n
meas tran dlo find v(outp) at=$&tread0_c
let vd = v(rep_p) - v(rep_n)
meas tran plo find vd at=$&tck0_c
set plo_s = "$&plo"
if dlo gt vh_c
  echo "fail: -16 mV read as 1"
  set ok = 0
end
alterparam vx0 = $hi_s
reset
tran 0.1n 3.7u 0 0.5n
meas tran dhi find v(outp) at=$&tread0_c
let vd = v(rep_p) - v(rep_n)
meas tran phi find vd at=$&tck0_c
set phi_s = "$&phi"
if dhi lt vh_c
  echo "fail: +16 mV read as 0"
  set ok = 0
end

* ---- bisection of vx
repeat 11
  if $ok eq 0
    break
  end
  let vmid = ($lo_s + $hi_s) / 2
  set vmid_s = "$&vmid"
  alterparam vx0 = $vmid_s
  reset
  tran 0.1n 3.7u 0 0.5n
  meas tran dm find v(outp) at=$&tread0_c
  let vd = v(rep_p) - v(rep_n)
  meas tran pm find vd at=$&tck0_c
  if dm gt vh_c
    set hi_s = $vmid_s
    set phi_s = "$&pm"
  else
    set lo_s = $vmid_s
    set plo_s = "$&pm"
  end
end

if $ok eq 1
  * ---- timing run: trip - 1 mV, trip + 1 mV, trip - 1 mV
  let vx_trip = ($lo_s + $hi_s) / 2
  let va = vx_trip - 1m
  let vb = vx_trip + 1m
  set va_s = "$&va"
  set vb_s = "$&vb"
  alterparam vx0 = $va_s
  alterparam vx1 = $vb_s
  alterparam vx2 = $va_s
  reset
  tran 0.02n 12.4u 0 0.5n
  let vx_trip_mv = 500 * ($lo_s + $hi_s)
  let offset_mv = 500 * ($plo_s + $phi_s)
  let cin_ff = $cin_s
  * a failed measure keeps what the vector held before: start each one at a value that fails
  let d0 = vh_c * 2
  let u1 = 0
  let f2 = 0
  meas tran d0 find v(outp) at=$&tread0_c
  meas tran c1 when v(cmp_clk)=$&vh_c rise=2
  meas tran u1 when v(outp)=$&vh_c rise=1 td=$&tw1_c
  meas tran c2 when v(cmp_clk)=$&vh_c rise=3
  meas tran f2 when v(outp)=$&vh_c fall=1 td=$&tw2_c
  let t_dec_up_ns = 1e9 * (u1 - c1)
  let t_dec_dn_ns = 1e9 * (f2 - c2)
  let t_dec_ns = t_dec_up_ns
  if t_dec_dn_ns gt t_dec_up_ns
    let t_dec_ns = t_dec_dn_ns
  end
  * kickback: the plates' common mode over each clock pulse against its value at the edge
  let vc = (v(rep_p) + v(rep_n)) / 2
  let tc1b = c1 - 0.5n
  let tc1e = c1 + tclk_c - 2n
  let tc2b = c2 - 0.5n
  let tc2e = c2 + tclk_c - 2n
  meas tran cm1 find vc at=$&tc1b
  meas tran cm1x max vc from=$&c1 to=$&tc1e
  meas tran cm1n min vc from=$&c1 to=$&tc1e
  meas tran cm2 find vc at=$&tc2b
  meas tran cm2x max vc from=$&c2 to=$&tc2e
  meas tran cm2n min vc from=$&c2 to=$&tc2e
  let kb = abs(cm1x - cm1)
  if abs(cm1n - cm1) gt kb
    let kb = abs(cm1n - cm1)
  end
  if abs(cm2x - cm2) gt kb
    let kb = abs(cm2x - cm2)
  end
  if abs(cm2n - cm2) gt kb
    let kb = abs(cm2n - cm2)
  end
  let kickback_mv = 1000 * kb
  * supply current of the comparator alone: power-down, and on between decisions
  meas tran ipd avg i(vdc) from=20n to=90n
  meas tran ion avg i(vdc) from=$&ti0_c to=$&ti1_c
  let i_pd_na = -1e9 * ipd
  let i_on_ua = -1e6 * ion
  set tok = 1
  if d0 gt vh_c
    echo "fail: the timing run's first trial (trip - 1 mV) read as 1"
    set tok = 0
  end
  if u1 le c1
    echo "fail: the second trial (trip + 1 mV) did not set outp"
    set tok = 0
  end
  if f2 le c2
    echo "fail: the third trial (trip - 1 mV) did not clear outp"
    set tok = 0
  end
  if $tok eq 1
    print offset_mv vx_trip_mv cin_ff t_dec_up_ns t_dec_dn_ns t_dec_ns kickback_mv i_on_ua i_pd_na
  end
end
quit
.endc
.end
