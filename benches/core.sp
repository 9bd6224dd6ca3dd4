ISELP core: differential response at the mid code (fc, f0, Q, H0), supply current and noise
* iselp_core at a fixed bias: the mid code (I_dac = 1.54 uA) into a PMOS master of two tail units,
* diode-connected at `bias`. Inputs through 1 kohm per side; outputs loaded by the PGA (100 fF a side).
* DR-1/DR-2 of the design review: Q = 0.707 +- 1%, fc near 1 MHz at the mid code.
* DR-3: .noise from the differential source, 1 kHz to 1 MHz, input-referred (an estimate from
* .noise): noise.dat (density) and noise_total.txt (each device's integrated rms, ngspice's
* noise2 plot) for meas.noise; the deck prints vn_uvrms, integrated here by trapezoids in log f
* as meas.noise.integrated_rms does. The core is simulated as drawn (its extraction, whose devices
* are numbered, not named): the shares of the ota's device groups come from benches/ota.sp.
* Latch test (docs/failures.md, a false state with every filter node near vdda): a second core
* (XLT, inputs at vcm through 1 kohm a side, PGA load) is enabled at 0.5 us with v1 and vout held
* at its supply by bench clamps (1 kohm), released at 4 us; lt_vout_cm_err_mv and lt_v1_cm_err_mv
* are the distance of each common mode from vcm at 10-12 us (limit of the plan: 20 mV).
.include spice/iselp_core.spice

* supplies: the bench and bias master on vdd, the core on its own source so its current is seen
* (iq_core_ua enabled, ipd_core_na in power-down)
Vdd vdd 0 {vdd}
Vcore vdda 0 {vdd}
Vcm vcm 0 {vcm}
* en: high for the response (dc); in the transient a real edge (2 ns) at 0.5 us from power-down,
* and down again (2 ns) at 14 us for the power-down current
Ven en 0 dc {vdd} pwl(0 0 0.5u 0 0.502u {vdd} 14u {vdd} 14.002u 0)

* bias master: two tail units, diode-connected; bench sink of 1.54 uA (mid code). In power-down
* (from 14 us) the sink stops and the top level's pull-up (here a bench switch) takes bias to vdd
Ib bias 0 dc 1.54u pwl(0 1.54u 14u 1.54u 14.002u 0)
Vpd pdc 0 dc 0 pwl(0 0 14u 0 14.002u 1)
Spu vdd bias pdc 0 swpu
.model swpu sw vt=0.5 vh=0 ron=1k roff=1e12
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input about vcm, 1 kohm per side
Vdif vd 0 dc 0 ac 1
Eip sp vcm vd 0 0.5
Ein sn vcm vd 0 -0.5
Rsp sp vinp 1k
Rsn sn vinn 1k

XDUT vinp vinn voutp voutn vcm bias en vdda 0 iselp_core

* PGA input, 100 fF a side
Clp voutp 0 100f
Cln voutn 0 100f

* latch test: second core on its own supply; clamps to its supply until 4 us
Vlt vddl 0 {vdd}
Rlsp vcm lvinp 1k
Rlsn vcm lvinn 1k
XLT lvinp lvinn lvoutp lvoutn vcm bias en vddl 0 iselp_core
Cllp lvoutp 0 100f
Clln lvoutn 0 100f
Vclmp clmp 0 dc 1 pwl(0 1 4u 1 4.002u 0)
Sl1 vddl lvoutp clmp 0 swcl
Sl2 vddl lvoutn clmp 0 swcl
Sl3 vddl xlt.v1p clmp 0 swcl
Sl4 vddl xlt.v1n clmp 0 swcl
.model swcl sw vt=0.5 vh=0 ron=1k roff=1e12

.control
set num_threads=1
* idle current: transient from power-down through enable, averaged once settled; then power-down
tran 10n 20u
meas tran iavg avg i(Vcore) from=8u to=12u
meas tran ipd avg i(Vcore) from=18u to=20u
let ipd_core_na = -ipd*1e9
print ipd_core_na
let iq_core_ua = -iavg*1e6
* each node's common mode (both sides averaged) and the cmfb's control nodes: a cmc near vssa means
* the ota's common-mode sinks are off and the loop has lost control
meas tran vocm avg v(voutp) from=8u to=12u
meas tran vocmn avg v(voutn) from=8u to=12u
meas tran v1cm avg v(xdut.v1p) from=8u to=12u
meas tran v1cmn avg v(xdut.v1n) from=8u to=12u
meas tran cmc1 avg v(xdut.cmc1) from=8u to=12u
meas tran cmc2 avg v(xdut.cmc2) from=8u to=12u
let vout_cm_v = (vocm + vocmn)/2
let v1_cm_v = (v1cm + v1cmn)/2
let cmc1_v = cmc1
let cmc2_v = cmc2
print iq_core_ua vout_cm_v v1_cm_v cmc1_v cmc2_v
* latch test: both common modes back at vcm once the clamps are released
meas tran lt_vocm avg v(lvoutp) from=10u to=12u
meas tran lt_vocmn avg v(lvoutn) from=10u to=12u
meas tran lt_v1cm avg v(xlt.v1p) from=10u to=12u
meas tran lt_v1cmn avg v(xlt.v1n) from=10u to=12u
meas tran lt_vhi max v(lvoutp) from=1u to=4u
let lt_clamped_v = lt_vhi
let lt_vout_cm_err_mv = abs((lt_vocm + lt_vocmn)/2 - v(vcm)[0])*1e3
let lt_v1_cm_err_mv = abs((lt_v1cm + lt_v1cmn)/2 - v(vcm)[0])*1e3
print lt_clamped_v lt_vout_cm_err_mv lt_v1_cm_err_mv
* response (the operating point with en high), for meas.bench_post core: fc_mhz f0_mhz q h0_db
ac dec 100 10k 100meg
wrdata resp.dat v(voutp, voutn) v(sp, sn)
* input-referred noise, 1 kHz to 1 MHz
noise v(voutp, voutn) Vdif dec 20 1k 1meg 1
setplot noise1
wrdata noise.dat inoise_spectrum
let nf = length(frequency)
let lf = ln(frequency)
let pw = inoise_spectrum^2*frequency
let trap = (pw[1,nf-1] + pw[0,nf-2])*(lf[1,nf-1] - lf[0,nf-2])/2
let vn_uvrms = sqrt(mean(trap)*(nf-1))*1e6
print vn_uvrms
setplot noise2
print all > noise_total.txt
.endc
.end
