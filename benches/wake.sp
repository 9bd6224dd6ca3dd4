* wake: cold start, lock, power-down, then a warm wake with the held code
*
* en rises at 1 us (cold start: the logic searches and locks), falls at t_pd and rises again at
* t_wake. Every bias and common-mode node is clamped to a rail in power-down, so the wake starts
* from the state a long power-down leaves; the bench prints those nodes at the end of it. A 30 mV
* differential DC input is applied throughout. Prints:
*   i_pd_na    vdda's current over the last 3 us of power-down (a transient average)
*   t_wake_us  en rising to the differential output within 1% of final, and t_bias_us, the bias
*              node's part of it (meas.bench_post wake)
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

.meas tran ipd avg i(vdda) from='t_wake-3u' to='t_wake'
.meas tran i_pd_na param='-ipd*1e9'
.meas tran ion_a avg i(vdda) from='t_stop-2u' to='t_stop'
.meas tran ion_d avg i(vccd) from='t_stop-2u' to='t_stop'
.meas tran p_on_uw param='-(vdd*ion_a + vccd*ion_d)*1e6'
.meas tran pd_bias_v find v(x1.bias) at='t_wake-10n'
.meas tran pd_voutp_v find v(voutp) at='t_wake-10n'
.meas tran pd_voutn_v find v(voutn) at='t_wake-10n'
.meas tran tlock2 when v(locked)='vccd/2' rise=2
.meas tran t_locked_us param='(tlock2 - t_wake)*1e6'

.tran 2n {t_stop} 0 5n

* gear integration: trapezoidal integration leaves a slowly decaying error in a source's
* current after each step (seen as a false 1% drift in this bench)
.option method=gear

.control
set num_threads=1
run
wrdata wake.dat v(voutp, voutn) v(en) v(x1.bias)
* batch mode would run the .tran card again after this block
quit
.endc
