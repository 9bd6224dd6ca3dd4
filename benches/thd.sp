* thd: cold start, lock, then 60 mVpp differential at 100 kHz
*
* The tone runs from the start; the logic locks at about 25 us at every corner (its search counts
* clocks), and the THD of the differential output is taken over two whole periods from t_win
* (meas.bench_post thd).
.include spice/iselp.spice
.include spice/iselp_bias.spice
.include spice/iselp_core.spice
.include spice/iselp_replica.spice
.include spice/iselp_cal_cosim.spice
.include benches/fixture.spice
.param f_tone=100k t_win=28u periods=2 t_stop='t_win + periods/f_tone + 0.2u'

* 60 mVpp differential: 15 mV amplitude on each side, in antiphase
vsrcp srcp 0 dc {vcm} sin({vcm} 15m {f_tone} 0 0 0)
vsrcn srcn 0 dc {vcm} sin({vcm} 15m {f_tone} 0 0 180)

* markers for meas.bench_post thd: the tone's frequency, the window's start and its periods
vmkf mk_f 0 {f_tone}
vmkt mk_t 0 {t_win}
vmkn mk_n 0 {periods}
rmkf mk_f 0 1meg
rmkt mk_t 0 1meg
rmkn mk_n 0 1meg

.meas tran tlock when v(locked)='vccd/2' rise=1
.tran 2n {t_stop} 0 10n

.control
set num_threads=1
run
wrdata thd.dat v(voutp, voutn) v(mk_f) v(mk_t) v(mk_n)
* batch mode would run the .tran card again after this block
quit
.endc
