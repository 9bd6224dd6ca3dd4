* model bench, run 2: the bias chain's steps, for the model's time constants
*
* Run by meas/model_bench.py after signoff's header and cells and spice/iselp_bias.spice. The bias
* chain loaded as in the IP, by the drawn core on its `bias`, with a tail unit's current through
* a 0 V ammeter; en and boost as the logic drives them (boost for the logic's 2 us from en at
* 1 us), code 19 -> 40 at 12 us. Writes bias_tran.dat, the tail unit's current.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vccd}
Vcm vcm 0 {vcm}
Vten ten_s 0 pwl(0 0 1u 0 1.001u {vccd})
xdten ten_s 0 0 vdrv vdrv ten sky130_fd_sc_hd__buf_2
Vtbs tbs_s 0 pwl(0 0 1u 0 1.001u {vccd} 3u {vccd} 3.001u 0)
xdtbs tbs_s 0 0 vdrv vdrv tbst sky130_fd_sc_hd__buf_1
* 19 = 010011 and 40 = 101000: bits 5 and 3 rise, bits 4, 1 and 0 fall at 12 us
Vtup tup_s 0 pwl(0 0 12u 0 12.001u {vccd})
Vtdn tdn_s 0 pwl(0 {vccd} 12u {vccd} 12.001u 0)
xdt5 tup_s 0 0 vdrv vdrv t5 sky130_fd_sc_hd__buf_1
xdt4 tdn_s 0 0 vdrv vdrv t4 sky130_fd_sc_hd__buf_1
xdt3 tup_s 0 0 vdrv vdrv t3 sky130_fd_sc_hd__buf_1
xdt2 0 0 0 vdrv vdrv t2 sky130_fd_sc_hd__buf_1
xdt1 tdn_s 0 0 vdrv vdrv t1 sky130_fd_sc_hd__buf_1
xdt0 tdn_s 0 0 vdrv vdrv t0 sky130_fd_sc_hd__buf_1
xtbch ten tbst t5 t4 t3 t2 t1 t0 tbias vdd 0 iselp_bias
Rtip vcm tinp 1k
Rtin vcm tinn 1k
xtcore tinp tinn toutp toutn vcm tbias ten vdd 0 iselp_core
Ctop toutp 0 100f
Cton toutn 0 100f
xtprobe tpd tbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtprobe tpd tps 0
Vtps tps 0 0.9

.control
set num_threads=1
tran 5n 24u
wrdata bias_tran.dat i(Vtprobe)
.endc
