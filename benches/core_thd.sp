ISELP core alone: THD at 60 mVpp differential, 100 kHz, with the bias trimmed to fc = 1 MHz
* The bench `thd` of the drawn core's configuration (row core_thd; post: meas.bench_post thd).
* The core's bias comes from a bench current into a master of two tail units, diode-connected at
* `bias`, as the DAC feeds it. The deck first trims that current: an .ac at each step gives the
* -3 dB cutoff of the differential response, and the current is scaled by 1 MHz / fc (Gm, and
* so fc, is close to proportional to the tail current in weak inversion) until fc is within
* 0.5% of 1 MHz (the row asks for 2%), at most 8 steps. It prints fc_trim_mhz, ib_trim_ua and
* trim_steps, then runs the tone: 15 mV a side in antiphase through 1 kohm a side, 100 fF on
* each output, and writes thd.dat (the differential output and three markers: the tone's
* frequency, the window's start and its number of periods) as benches/thd.sp does. A trim that
* does not converge writes no thd.dat, so the run fails.
.include spice/iselp_core.spice
.param f_tone=100k t_win=30u periods=2 t_stop='t_win + periods/f_tone + 0.2u'

Vdd vdd 0 {vdd}
Vcore vdda 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}

* bias master: two tail units, diode-connected; the bench current starts at the mid code's
Ib bias 0 1.54u
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 60 mVpp differential: 15 mV amplitude a side, in antiphase; the ac source is for the trim
vsrcp srcp 0 dc {vcm} ac 0.5 sin({vcm} 15m {f_tone} 0 0 0)
vsrcn srcn 0 dc {vcm} ac 0.5 180 sin({vcm} 15m {f_tone} 0 0 180)
Rsp srcp vinp 1k
Rsn srcn vinn 1k

XDUT vinp vinn voutp voutn vcm bias en vdda 0 iselp_core

* PGA input, 100 fF a side
Clp voutp 0 100f
Cln voutn 0 100f

* markers for meas.bench_post thd: the tone's frequency, the window's start and its periods
vmkf mk_f 0 {f_tone}
vmkt mk_t 0 {t_win}
vmkn mk_n 0 {periods}
rmkf mk_f 0 1meg
rmkt mk_t 0 1meg
rmkn mk_n 0 1meg

.control
set num_threads=1
let ib = 1.54e-6
let fc = 0
let steps = 0
let ok = 0
while steps < 8
  alter Ib dc = $&ib
  ac dec 200 10k 10meg
  let hdb = vdb(voutp, voutn) - vdb(srcp, srcn)
  let lvl = hdb[0] - 3.0103
  meas ac fcm when hdb = $&lvl fall=1
  let fc = fcm
  let steps = steps + 1
  if abs(fc - 1e6) < 5e3
    let ok = 1
    break
  end
  let ib = ib * 1e6 / fc
end
if ok < 0.5
  echo "error: the trim did not bring fc within 0.5% of 1 MHz in 8 steps"
  quit
end
let fc_trim_mhz = fc/1e6
let ib_trim_ua = ib*1e6
let trim_steps = steps
print fc_trim_mhz ib_trim_ua trim_steps
* t_stop = t_win + periods/f_tone + 0.2u
tran 5n 50.2u 0 10n
wrdata thd.dat v(voutp, voutn) v(mk_f) v(mk_t) v(mk_n)
quit
.endc
.end
