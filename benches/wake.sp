* wake: cold start, lock, power-down, then a warm wake with the held code
*
* en rises at 1 us (cold start: the logic searches and locks), falls at t_pd and rises again at
* t_wake. Every bias and common-mode node is clamped to a rail in power-down, so the wake starts
* from the state a long power-down leaves; the bench prints those nodes at the end of it. A 30 mV
* differential DC input is applied throughout. Prints:
*   i_pd_na    vdda's current over the last 3 us of power-down (a transient average)
*   t_wake_us  en rising to the differential output within 1% of final; t_bias_us, en rising to
*              the tail current within 1% of final (a probe tail unit on the bias node); t_locked_us;
*              t_ready_us, the bias within 1% with locked high; bias_err_lock_pct, the tail
*              current's error as locked rises (meas.bench_post wake; design review DR-7, WR-5)
*   p_on_uw    vdda and vccd power, enabled and locked, over the last 2 us of the run
.include spice/iselp.spice
.include spice/iselp_bias.spice
.include spice/iselp_core.spice
.include spice/iselp_replica.spice
.include spice/iselp_cal_cosim.spice
.include benches/fixture.spice
.param t_pd=27u t_wake=31u t_stop=38u

vsrcp srcp 0 dc {vcm+0.015}
vsrcn srcn 0 dc {vcm-0.015}

* probe: a copy of a tail unit on the bias node, its drain held near a pair's source (0.9 V)
* through a 0 V ammeter; it adds one gate to the tail units already on `bias`, and runs from a
* supply of its own at vdd, so that its current stays out of the IP's power
vprsup prsup 0 {vdd}
xprobe ptd x1.bias prsup prsup sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe ptd pts 0
vptail pts 0 0.9

.meas tran ipd avg i(vdda) from='t_wake-3u' to='t_wake'
.meas tran i_pd_na param='-ipd*1e9'
.meas tran ion_a avg i(vdda) from='t_stop-2u' to='t_stop'
.meas tran ion_d avg i(vccd) from='t_stop-2u' to='t_stop'
.meas tran p_on_uw param='-(vdd*ion_a + vccd*ion_d)*1e6'
.meas tran pd_bias_v find v(x1.bias) at='t_wake-10n'
.meas tran pd_voutp_v find v(voutp) at='t_wake-10n'
.meas tran pd_voutn_v find v(voutn) at='t_wake-10n'

.tran 2n {t_stop} 0 5n

* gear integration: trapezoidal integration leaves a slowly decaying error in a source's
* current after each step (seen as a false 1% drift in this bench)
.option method=gear

.control
set num_threads=1
run
wrdata wake.dat v(voutp, voutn) v(en) i(vprobe) v(locked)
* batch mode would run the .tran card again after this block
quit
.endc
