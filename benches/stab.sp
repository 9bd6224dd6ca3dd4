ISELP stability: Tian-probe loop gain of each CMFB loop of the filter core
* iselp_core_loops with each loop opened at its cmc net. Following meas/loopgain.py, the probe
* voltage source runs from x = cmcN_o (the CMFB's output, driven by the loop) to y = cmcN_i (the
* OTA's input, which feeds the loop), and the probe current is injected into x. Run 1 (voltage
* injection) writes v(x), run 2 (current injection) writes i(probe); meas.bench_post stab turns
* each pair into T = (B - C)/(1 - B + C) and prints pm_<loop>_deg, ugf_<loop>_mhz and the worst,
* cmfb_pm_deg. The probe is 0 V at DC, so the operating point is the closed loop's.
* Bias at the mid code; inputs through 1 kohm a side at vcm; PGA load 100 fF a side.
* Loops: cmfb1 (CMFB1 on v1), cmfb2 (CMFB2 on vout), and the replica's (iselp_replica_loop) in
* both of its switch states: rep_int (integrating, C_R on the ota's outputs) and rep_hold
* (precharge and hold: outputs shorted to each other, parted from C_R).
.include spice/iselp_core.spice
.include spice/iselp_replica.spice

Vdd vdd 0 {vdd}
Vcore vdda 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
* bias master: two tail units, diode-connected; bench sink of 1.54 uA (mid code)
Ib bias 0 1.54u
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rsp vcm vinp 1k
Rsn vcm vinn 1k
XDUT vinp vinn voutp voutn vcm bias en vdda 0 c1o c1i c2o c2i iselp_core_loops
Clp voutp 0 100f
Cln voutn 0 100f
* the replica, enabled, its ladder taps from bench sources through the ladder's tap impedance;
* the ramp input taps at vcm, since an integrator with a DC input has no operating point
Vrst rst 0 dc 0
Vthp thp_s 0 {vcm+0.15}
Vthn thn_s 0 {vcm-0.15}
Vvsp vsp_s 0 {vcm}
Vvsn vsn_s 0 {vcm}
Rthp thp_s thp 47k
Rthn thn_s thn 47k
Rvsp vsp_s vsp 47k
Rvsn vsn_s vsn 47k
XREP vsp vsn thp thn vcm bias rst 0 0 en repp repn vdda 0 c3o c3i iselp_replica_loop
* the comparator's input pair on the plates (its gate load, estimated)
Ccmpp repp 0 10f
Ccmpn repn 0 10f

* Tian probes: x = cNo, y = cNi
Vp1 c1o c1i dc 0 ac 0
Ip1 0 c1o dc 0 ac 0
Vp2 c2o c2i dc 0 ac 0
Ip2 0 c2o dc 0 ac 0
Vp3 c3o c3i dc 0 ac 0
Ip3 0 c3o dc 0 ac 0

.control
set num_threads=1
op
set vsup = "$&v(vdd)"
* loop cmfb1: voltage injection, then current injection
alter @Vp1[acmag]=1
ac dec 40 1k 1g
wrdata tian_cmfb1_run1.dat v(c1o)
alter @Vp1[acmag]=0
alter @Ip1[acmag]=1
ac dec 40 1k 1g
wrdata tian_cmfb1_run2.dat i(Vp1)
alter @Ip1[acmag]=0
* loop cmfb2
alter @Vp2[acmag]=1
ac dec 40 1k 1g
wrdata tian_cmfb2_run1.dat v(c2o)
alter @Vp2[acmag]=0
alter @Ip2[acmag]=1
ac dec 40 1k 1g
wrdata tian_cmfb2_run2.dat i(Vp2)
alter @Vp2[acmag]=0
alter @Ip2[acmag]=0
* the replica's loop, integrating (rst = 0), then in precharge/hold (rst = 1)
alter @Vp3[acmag]=1
ac dec 40 1k 1g
wrdata tian_rep_int_run1.dat v(c3o)
alter @Vp3[acmag]=0
alter @Ip3[acmag]=1
ac dec 40 1k 1g
wrdata tian_rep_int_run2.dat i(Vp3)
alter @Ip3[acmag]=0
alter Vrst dc = $vsup
alter @Vp3[acmag]=1
ac dec 40 1k 1g
wrdata tian_rep_hold_run1.dat v(c3o)
alter @Vp3[acmag]=0
alter @Ip3[acmag]=1
ac dec 40 1k 1g
wrdata tian_rep_hold_run2.dat i(Vp3)
.endc
.end
