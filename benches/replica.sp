* replica: one trial of the replica integrator at a fixed code, against the core at that code
*
* The bias of the mid code (a PMOS master of two tail units fed 1.54 uA by the bench, as in
* benches/core.sp) drives both iselp_replica and iselp_core. The ladder gives the taps from
* vref = 1.2 V; the comparator, enabled and auto-zeroed in the precharge as in a search, loads the plates. The replica's controls
* come from kit buffers on the bench's supply with the logic's timing: precharge (rst = pre = 1)
* from 2.0 to 2.5 us, integrate (rst = pre = 0) for 16 clocks, the chop after 8, then rst = 1.
* Prints (design review DR-1, DR-8, DR-11):
*   pre_err_pct   the plates' difference at the end of the precharge against the Vth taps'
*   ramp_k        (Vth - V_end) / Vth: the ramp's share of Vth in N clocks, 1 at lock
*   fc_core_mhz   the core's -3 dB cutoff at the same bias (.ac)
*   fc_pred_mhz   fc_core_mhz / ramp_k: the cutoff that the lock would give, with Gm taken as
*                 proportional to the tail current between this code and the lock's
.include spice/iselp_core.spice
.include spice/iselp_replica.spice
.param t_pre=2u tclk=62.5n t_int='t_pre + 0.5u' t_chop='t_int + 8*tclk' t_end='t_int + 16*tclk'

vdd   vdd 0 {vdd}
vdrv  vdrv 0 {vdd}
vvcm  vcm_s 0 {vcm}
rvcm  vcm_s vcm 1k
vvref vref_s 0 {2*vcm}
rvref vref_s vref 100

* bias of the mid code
ib    bias 0 1.54u
xmb0  bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1  bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the replica's controls, as the logic drives them
vrst  rst_s 0 pwl(0 {vdd} {t_int} {vdd} {t_int+1n} 0 {t_end} 0 {t_end+1n} {vdd})
vpre  pre_s 0 pwl(0 0 {t_pre} 0 {t_pre+1n} {vdd} {t_int} {vdd} {t_int+1n} 0)
vchp  chp_s 0 pwl(0 0 {t_chop} 0 {t_chop+1n} {vdd})
xdrst rst_s 0 0 vdrv vdrv rst  sky130_fd_sc_hd__buf_1
xdpre pre_s 0 0 vdrv vdrv pre  sky130_fd_sc_hd__buf_1
xdchp chp_s 0 0 vdrv vdrv chop sky130_fd_sc_hd__buf_1

xlad  vref vdd 0 vs_p vs_n vth_p vth_n vdd 0 ladder
xrep  vs_p vs_n vth_p vth_n vcm bias rst pre chop vdd rep_p rep_n vdd 0 iselp_replica
xcmp  0 pre vdd rep_p rep_n vcm cmp_p cmp_n vdd 0 comparator

* the core at the same bias, its input from a differential source through 1 kohm per side
vsrcn srcn 0 dc {vcm}
vsrcd srcp srcn dc 0 ac 1
rinp  srcp vinp 1k
rinn  srcn vinn 1k
xcore vinp vinn voutp voutn vcm bias vdd vdd 0 iselp_core
cpgap voutp 0 100f
cpgan voutn 0 100f

.meas tran vth_v find par('v(vth_p) - v(vth_n)') at='t_int - 2n'
.meas tran vpre_v find par('v(rep_p) - v(rep_n)') at='t_int - 2n'
.meas tran vend_v find par('v(rep_p) - v(rep_n)') at='t_end - 2n'
.meas tran pre_err_pct param='100 * (vpre_v - vth_v) / vth_v'
.meas tran ramp_k param='(vth_v - vend_v) / vth_v'
.tran 2n {t_end + 0.3u} 0 2n

.control
set num_threads=1
run
ac dec 50 10k 20meg
wrdata resp.dat v(voutp, voutn) v(srcp, srcn)
* batch mode would run the .tran card again after this block
quit
.endc
