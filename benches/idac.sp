ISELP idac bench: bias + idac + the bias-node load of the level above
* The DUT: bias feeds the idac's master (iref) and, while boost, the pull-up of its common gate (cg); the
* idac sinks Iu*(24 + code) from node `bias` and bias sinks its CTAT offset ioff from the same node (probe Vct).
* `bias` carries the level above's PMOS master (3 tail units, diode) and 24 tail-unit gates whose drains sit at
* a 0.9 V bench node, and the top level's power-down pull-up on `bias`.
* Bench signals reach the DUT through 1 kohm with 1 ns edges. Separate supplies measure bias,
* idac and load currents. A second copy (suffix r) starts from a 100 us supply ramp with en high.
*
* Schedule of the main copy (code = b5..b0):
*   0-2 us   en = 0 (power-down current)
*   2 us     en rises, boost high 2-4 us (the logic's 2 us pulse), code 32; start-up to 1% of final (final at 19.8 us)
*   20 us    32 -> 31, 30 us 31 -> 32 (major carry, no boost), 40 us 32 -> 48 (16 LSB step)
*   50 us on codes 0 1 2 3 4 7 8 15 16 31 32 47 48 63, 4 us each (63 until 110 us): DNL

* Gear integration: with the default trapezoidal rule the probe currents (Vdac, Vtm) carry a spurious
* error after each code step that decays over about 10 us (0.4 uA at a 32 -> 31 step), while every
* device current stays put; gear gives currents that add up.
.option method=gear
.param tr=1n

* supplies: bias, idac, load (all at the corner's vdd)
Vb vddb 0 {vdd}
Vd vddd 0 {vdd}
Vl vddl 0 {vdd}

* control: DC values are the enabled state at code 32 (used by the .ac after the transient)
Ven en_s 0 dc {vdd} pwl(0 0 2u 0 '2u+tr' {vdd})
Ren en_s en 1k
Vbo bo_s 0 dc 0 pwl(0 0 2u 0 '2u+tr' {vdd} 4u {vdd} '4u+tr' 0)
Rbo bo_s boost 1k
Vb5 b5_s 0 dc {vdd} pwl(0 {vdd} 20u {vdd} '20u+tr' 0 30u 0 '30u+tr' {vdd} 50u {vdd} '50u+tr' 0 90u 0 '90u+tr' {vdd})
Vb4 b4_s 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 30u {vdd} '30u+tr' 0 40u 0 '40u+tr' {vdd} 50u {vdd} '50u+tr' 0
+ 82u 0 '82u+tr' {vdd} 90u {vdd} '90u+tr' 0 98u 0 '98u+tr' {vdd})
Vb3 b3_s 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 30u {vdd} '30u+tr' 0 74u 0 '74u+tr' {vdd} 82u {vdd} '82u+tr' 0
+ 86u 0 '86u+tr' {vdd} 90u {vdd} '90u+tr' 0 94u 0 '94u+tr' {vdd} 98u {vdd} '98u+tr' 0 102u 0 '102u+tr' {vdd})
Vb2 b2_s 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 30u {vdd} '30u+tr' 0 66u 0 '66u+tr' {vdd} 74u {vdd} '74u+tr' 0
+ 78u 0 '78u+tr' {vdd} 82u {vdd} '82u+tr' 0 86u 0 '86u+tr' {vdd} 90u {vdd} '90u+tr' 0 94u 0 '94u+tr' {vdd}
+ 98u {vdd} '98u+tr' 0 102u 0 '102u+tr' {vdd})
Vb1 b1_s 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 30u {vdd} '30u+tr' 0 58u 0 '58u+tr' {vdd} 66u {vdd} '66u+tr' 0
+ 70u 0 '70u+tr' {vdd} 74u {vdd} '74u+tr' 0 78u 0 '78u+tr' {vdd} 82u {vdd} '82u+tr' 0 86u 0 '86u+tr' {vdd}
+ 90u {vdd} '90u+tr' 0 94u 0 '94u+tr' {vdd} 98u {vdd} '98u+tr' 0 102u 0 '102u+tr' {vdd})
Vb0 b0_s 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 30u {vdd} '30u+tr' 0 54u 0 '54u+tr' {vdd} 58u {vdd} '58u+tr' 0
+ 62u 0 '62u+tr' {vdd} 66u {vdd} '66u+tr' 0 70u 0 '70u+tr' {vdd} 74u {vdd} '74u+tr' 0 78u 0 '78u+tr' {vdd}
+ 82u {vdd} '82u+tr' 0 86u 0 '86u+tr' {vdd} 90u {vdd} '90u+tr' 0 94u 0 '94u+tr' {vdd} 98u {vdd} '98u+tr' 0
+ 102u 0 '102u+tr' {vdd})
Rb5 b5_s b5 1k
Rb4 b4_s b4 1k
Rb3 b3_s b3 1k
Rb2 b2_s b2 1k
Rb1 b1_s b1 1k
Rb0 b0_s b0 1k

* DUT
xbias en boost iref cg ioff vddb 0 bias
xidac b5 b4 b3 b2 b1 b0 iref cg ibias en boost vddd 0 idac
* DAC current probe (0 V) between the load's node `bias` and the idac output; CTAT offset probe
Vdac bias ibias 0
Vct bias ioff 0
* estimated wire loads: iref and cg local (5 fF each), `bias` routed to 26 tails across the core (200 fF)
Cwi iref 0 5f
Cwg cg 0 5f
Cwb bias 0 200f

* load: PMOS master (3 tail units, diode), 1 measured tail unit, 23 more tail units, PD pull-up
XMm1 bias bias vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm2 bias bias vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMm3 bias bias vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 tm bias vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn tn bias vddl vddl sky130_fd_pr__pfet_01v8_lvt W=46 L=8 nf=23 ad=6.67 as=7.25 pd=58.38 ps=64.96
XMpu bias en vddl vddl sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vtm tm 0 0.9
Vtn tn 0 0.9

* ramp copy: supply 0 -> vdd in 100 us, en tied high, no boost, code 32
Vr vddr 0 pwl(0 0 100u {vdd})
Rer vddr enr 1k
Rbr bor 0 1k
Rr5 vddr b5r 1k
Rr4 b4r 0 1k
Rr3 b3r 0 1k
Rr2 b2r 0 1k
Rr1 b1r 0 1k
Rr0 b0r 0 1k
xbiasr enr bor irefr cgr biasr vddr 0 bias
xidacr b5r b4r b3r b2r b1r b0r irefr cgr biasr enr bor vddr 0 idac
Cwir irefr 0 5f
Cwgr cgr 0 5f
Cwbr biasr 0 200f
XMr1 biasr biasr vddr vddr sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 biasr biasr vddr vddr sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 biasr biasr vddr vddr sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrt tmr biasr vddr vddr sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrn tnr biasr vddr vddr sky130_fd_pr__pfet_01v8_lvt W=46 L=8 nf=23 ad=6.67 as=7.25 pd=58.38 ps=64.96
XMrpu biasr enr vddr vddr sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vtmr tmr 0 pwl(0 0 100u 0.9)
Vtnr tnr 0 pwl(0 0 100u 0.9)

* compliance copy (suffix c): code 63, ibias held by a bench source, stepped 1.0 -> 0.35 V at the .op
Vc vddc 0 {vdd}
Rec vddc enc 1k
Rbc boc 0 1k
xbiasc enc boc irefc cgc ioffc vddc 0 bias
xidacc vddc vddc vddc vddc vddc vddc irefc cgc ibiasc enc boc vddc 0 idac
Vioc ioffc 0 0.9
Vcomp ibiasc 0 1.0

* AC probe of the common gate (zero in the transient)
Iac 0 iref dc 0 ac 1

.control
set num_threads=1
save i(vtm) i(vdac) i(vct) i(vb) i(vd) i(vtmr) v(iref) v(cg) v(bias) v(irefr) v(irefc) i(vcomp)
tran 2n 110u 0 10n

* power-down current of bias + idac (en = 0), from the transient
meas tran ipd_b_a avg i(vb) from=1.2u to=1.9u
meas tran ipd_d_a avg i(vd) from=1.2u to=1.9u
let ipd_na = -(ipd_b_a + ipd_d_a)*1e9

* supply current of the bias cell (core + iref) enabled, and the common gate voltage
meas tran ib_a avg i(vb) from=18u to=19.8u
let ibias_cell_ua = -ib_a*1e6
* the idac's own supply: the units of the bits at 0 are steered to vdda, so at code 32 it carries 31 Iu
meas tran id_a avg i(vd) from=18u to=19.8u
let idac_sup_ua = -id_a*1e6
meas tran viref_v find v(iref) at=19.8u
meas tran vbias_v find v(bias) at=19.8u

* DAC currents (into ibias), 0.2 us before each slot ends
meas tran i0_a find i(vdac) at=53.8u
meas tran i1_a find i(vdac) at=57.8u
meas tran i2_a find i(vdac) at=61.8u
meas tran i3_a find i(vdac) at=65.8u
meas tran i4_a find i(vdac) at=69.8u
meas tran i7_a find i(vdac) at=73.8u
meas tran i8_a find i(vdac) at=77.8u
meas tran i15_a find i(vdac) at=81.8u
meas tran i16_a find i(vdac) at=85.8u
meas tran i31_a find i(vdac) at=89.8u
meas tran i32_a find i(vdac) at=93.8u
meas tran i47_a find i(vdac) at=97.8u
meas tran i48_a find i(vdac) at=101.8u
meas tran i63_a find i(vdac) at=109.8u
meas tran ict_a find i(vct) at=93.8u
let ict_ua = ict_a*1e6
let idac0_ua = i0_a*1e6
let idac32_ua = i32_a*1e6
let idac63_ua = i63_a*1e6
let lsb = (i63_a - i0_a)/63
let iu_na = lsb*1e9
let n0_units = i0_a/lsb
* the tails' current spans (ioff + I(63)) / (ioff + I(0)): in Gm, the DAC's span at this corner
let n0eff_units = (i0_a + ict_a)/lsb
let span = (i63_a + ict_a)/(i0_a + ict_a)
let dnl_0_1_lsb = (i1_a - i0_a)/lsb - 1
let dnl_1_2_lsb = (i2_a - i1_a)/lsb - 1
let dnl_3_4_lsb = (i4_a - i3_a)/lsb - 1
let dnl_7_8_lsb = (i8_a - i7_a)/lsb - 1
let dnl_15_16_lsb = (i16_a - i15_a)/lsb - 1
let dnl_31_32_lsb = (i32_a - i31_a)/lsb - 1
let dnl_47_48_lsb = (i48_a - i47_a)/lsb - 1
let dnl_max_lsb = abs(dnl_0_1_lsb)
foreach d dnl_1_2_lsb dnl_3_4_lsb dnl_7_8_lsb dnl_15_16_lsb dnl_31_32_lsb dnl_47_48_lsb
  if abs($d) > dnl_max_lsb
    let dnl_max_lsb = abs($d)
  end
end

* settling of the tail current (what the ota tails see): time after a step until it stays within 1% of
* its final value (taken 0.2 us before the next step); 0 if it never leaves the 1% band
meas tran fin0_a find i(vtm) at=19.8u
meas tran fin1_a find i(vtm) at=29.8u
meas tran fin2_a find i(vtm) at=39.8u
meas tran fin3_a find i(vtm) at=49.8u
let e0 = abs(i(vtm)/fin0_a - 1)
let e1 = abs(i(vtm)/fin1_a - 1)
let e2 = abs(i(vtm)/fin2_a - 1)
let e3 = abs(i(vtm)/fin3_a - 1)
meas tran e0max max e0 from=2u to=19.8u
meas tran e1max max e1 from=20u to=29.8u
meas tran e2max max e2 from=30u to=39.8u
meas tran e3max max e3 from=40u to=49.8u
let t_start_us = 0
let ts1 = 0
let ts2 = 0
let t_settle16_us = 0
if e0max > 0.01
  meas tran tx0_s when e0=0.01 cross=last from=2u to=19.8u
  let t_start_us = (tx0_s - 2u)*1e6
end
if e1max > 0.01
  meas tran tx1_s when e1=0.01 cross=last from=20u to=29.8u
  let ts1 = (tx1_s - 20u)*1e6
end
if e2max > 0.01
  meas tran tx2_s when e2=0.01 cross=last from=30u to=39.8u
  let ts2 = (tx2_s - 30u)*1e6
end
if e3max > 0.01
  meas tran tx3_s when e3=0.01 cross=last from=40u to=49.8u
  let t_settle16_us = (tx3_s - 40u)*1e6
end
let t_settle_us = ts1
if ts2 > ts1
  let t_settle_us = ts2
end
* peak tail current after the boost, relative to final (the buffered master must hand over without a step)
meas tran pk_a max i(vtm) from=4.1u to=19.8u
let boost_overshoot = pk_a/fin0_a

* supply-ramp start: time after the ramp ends (100 us) until within 1% of the final (109.8 us)
meas tran finr_a find i(vtmr) at=109.8u
let er = abs(i(vtmr)/finr_a - 1)
meas tran ermax max er from=100u to=109.8u
let t_ramp_us = 0
if ermax > 0.01
  meas tran txr_s when er=0.01 cross=last from=100u to=109.8u
  let t_ramp_us = (txr_s - 100u)*1e6
end
meas tran virefr_v find v(irefr) at=109.8u

* the whole chain at code 32: bias cell, the idac's steered units, and the DAC and offset currents that the master sources
let ichain32_ua = ibias_cell_ua + idac_sup_ua + idac32_ua + ict_ua
print ipd_na ibias_cell_ua idac_sup_ua ict_ua idac0_ua idac32_ua idac63_ua ichain32_ua iu_na n0_units n0eff_units span
print dnl_0_1_lsb dnl_1_2_lsb dnl_3_4_lsb dnl_7_8_lsb dnl_15_16_lsb dnl_31_32_lsb dnl_47_48_lsb dnl_max_lsb
print t_start_us t_settle_us t_settle16_us t_ramp_us boost_overshoot
* common gate: admittance at 100 kHz at the enabled operating point (code 32); the operating point
* must be the running one (the bias core has a zero-current state too)
op
let vop_v = v(iref)
print vop_v
if vop_v < 0.3
  echo the enabled operating point is the zero-current state: no cgate_pf or gm/Id
  quit 1
end
ac lin 1 100k 100k
let y = 1/v(iref)
let cgate_pf = imag(y)/(2*pi*100e3)*1e12
let gcg = real(y)
* gm/Id of a unit: the master (9 units, a diode while boost is low) carries 9 Iu; every unit shares its gate,
* so this is every unit's gm/Id at every code
let gmid_unit_per_v = gcg/(9*tran1.lsb)

print cgate_pf gmid_unit_per_v

* output compliance at code 63: DAC current with ibias at 0.35 V against 1.0 V
op
let vopc_v = v(irefc)
if vopc_v < 0.3
  echo the compliance copy sits in the zero-current state: no icomp_pct
  quit 1
end
let ic_hi = -i(vcomp)
alter vcomp dc = 0.35
op
let icomp_pct = (-i(vcomp)/op2.ic_hi - 1)*100
print icomp_pct
.endc
.end
