* model bench, run 3: the drawn core's response at one code, for the model's agreement
*
* Run by meas/model_bench.py after signoff's header and cells and spice/iselp_bias.spice, with
* the code's bits (c5..c0) in a .param line: the bias chain at that code through the logic's kit
* buffers, the core (its extraction) on `bias`, inputs through 1 kohm a side about vcm, the PGA's
* 100 fF a side. Writes resp.dat: the differential output over the differential source.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vccd}
Vcm vcm 0 {vcm}
Ven en_s 0 {vccd}
xden en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
Vbst bst_s 0 0
xdbst bst_s 0 0 vdrv vdrv boost sky130_fd_sc_hd__buf_1
Vb5 b5_s 0 {c5*vccd}
Vb4 b4_s 0 {c4*vccd}
Vb3 b3_s 0 {c3*vccd}
Vb2 b2_s 0 {c2*vccd}
Vb1 b1_s 0 {c1*vccd}
Vb0 b0_s 0 {c0*vccd}
xdb5 b5_s 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_1
xdb4 b4_s 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_1
xdb3 b3_s 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_1
xdb2 b2_s 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_1
xdb1 b1_s 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_1
xdb0 b0_s 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_1
xbch en boost b5 b4 b3 b2 b1 b0 bias vdd 0 iselp_bias

* differential input about vcm, 1 kohm a side
Vdif vd 0 dc 0 ac 1
Eip sp vcm vd 0 0.5
Ein sn vcm vd 0 -0.5
Rsp sp vinp 1k
Rsn sn vinn 1k
xcore vinp vinn voutp voutn vcm bias en vdd 0 iselp_core
Clp voutp 0 100f
Cln voutn 0 100f

.control
set num_threads=1
ac dec 100 10k 100meg
wrdata resp.dat v(voutp, voutn) v(sp, sn)
.endc
