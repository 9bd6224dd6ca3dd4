* model bench, run 1: the block simulations that give the real-number model its parameters
* meas/model_bench.py puts signoff's header and cells and spice/iselp_bias.spice and
* spice/iselp_replica.spice ahead of this deck, and sets mim_w, mim_l (the core's MIM unit, read
* from the core's netlist) in a .param line. One corner, one run; every analysis writes wrdata files
* that meas/model_bench.py reads:
*   ota_a_<code>.dat   .ac of the ota (with its cmfb) on the bias chain at that code, 1 kHz to 1 GHz,
*                      pair A driven 1 V differential: the short-circuit output current and pair A's
*                      input current; ota_b_<code>.dat the same for pair B; ota_o_<code>.dat the
*                      output current with the outputs driven 1 V apart: Gm, the excess pole, input
*                      and output capacitances, A0
*   ota_dc.dat         DC transfer of pair A at the mid code, -80..80 mV: the pair's large-signal law
*   rep_gm.dat         .ac of the replica integrating (rst = 0), at the mid code: the plates' current
*                      (held together) for the vs taps driven 1 V apart: its Gm; rep_y.dat the
*                      plates' admittance (driven 1 V apart): C_R; rep_yh.dat the same as held
*                      (rst = 1, the ota's side parted): the plates' share of C_R
*   mim.dat            .ac of one MIM unit of the core's size: its capacitance at this corner
* and prints the ladder's taps (lad_vref lad_vs lad_vth).

* supplies; the logic's pins through kit buffers on the logic supply, as in the IP
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vccd}
Vcm vcm 0 {vcm}
vvref vref_s 0 {2*vcm}
rvref vref_s vref 100
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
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

* ---- the ota and its cmfb on `bias`: inputs from ideal differential sources about vcm through
* 0 V ammeters (the input currents are measured); outputs held together by a 0 V probe (the
* differential short-circuit current, the common mode left to the cmfb)
Vda vda 0 dc 0 ac 1
Vdb vdb 0 dc 0 ac 0
Eap sap vcm vda 0 0.5
Ean san vcm vda 0 -0.5
Ebp sbp vcm vdb 0 0.5
Ebn sbn vcm vdb 0 -0.5
Vpa sap ina_p 0
Vna san ina_n 0
Vpb sbp inb_p 0
Vnb sbn inb_n 0
xota ina_p ina_n inb_p inb_n out_p out_n cmc bias en vdd 0 ota
xcmf out_p out_n vcm cmc bias en vdd 0 cmfb
Vsh out_p out_n dc 0 ac 0

* ---- the replica integrating (rst = pre = chop = 0) on the ladder's taps, its comparator on the
* plates as in the IP; the vs taps reach it through 0 V sources that carry the AC drive; the
* plates are held together by a 0 V probe
xlad vref en 0 vs_p vs_n vth_p vth_n vdd 0 ladder
Vsp vs_p vsr_p dc 0 ac 0
Vsn vs_n vsr_n dc 0 ac 0
.param rst_lvl=0
Vrst rrst 0 {rst_lvl*vccd}
Vpre rpre 0 0
Vchp rchop 0 0
xrep vsr_p vsr_n vth_p vth_n vcm bias rrst rpre rchop en rp rn vdd 0 iselp_replica
Vck ck 0 0
xcmp ck rpre en rp rn vcm kp kn vdd 0 comparator
Vpl rp rn dc 0 ac 0
* a DC path for the plates' common mode while they are held apart from the ota (1 Gohm: against
* the plates' 170 kohm at 1 MHz it moves C_R by less than 0.1%)
Rhp rp vcm 1g

* ---- one MIM unit of the core's size
Vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

.control
set num_threads=1
* ---- the ota at five codes
foreach code 0 16 32 48 63
  let k = $code
  let q5 = floor(k/32)
  let q4 = floor((k - 32*q5)/16)
  let q3 = floor((k - 32*q5 - 16*q4)/8)
  let q2 = floor((k - 32*q5 - 16*q4 - 8*q3)/4)
  let q1 = floor((k - 32*q5 - 16*q4 - 8*q3 - 4*q2)/2)
  let q0 = k - 32*q5 - 16*q4 - 8*q3 - 4*q2 - 2*q1
  alterparam c5 = $&q5
  alterparam c4 = $&q4
  alterparam c3 = $&q3
  alterparam c2 = $&q2
  alterparam c1 = $&q1
  alterparam c0 = $&q0
  reset
  * pair A driven
  alter @Vda[acmag] = 1
  alter @Vdb[acmag] = 0
  alter @Vsh[acmag] = 0
  ac dec 20 1k 1g
  wrdata ota_a_{$code}.dat i(Vsh) i(Vpa)
  * pair B driven
  alter @Vda[acmag] = 0
  alter @Vdb[acmag] = 1
  ac dec 20 1k 1g
  wrdata ota_b_{$code}.dat i(Vsh) i(Vpb)
  * the outputs driven 1 V apart, inputs at rest
  alter @Vdb[acmag] = 0
  alter @Vsh[acmag] = 1
  ac dec 20 1k 1g
  wrdata ota_o_{$code}.dat i(Vsh)
  alter @Vsh[acmag] = 0
  alter @Vda[acmag] = 1
  destroy all
end

* ---- the rest at the mid code (32 = 100000)
alterparam c5 = 1
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
reset
* the ladder's taps
op
let lad_vref = v(vref_s)
let lad_vs = v(vs_p) - v(vs_n)
let lad_vth = v(vth_p) - v(vth_n)
print lad_vref lad_vs lad_vth
* pair A's DC transfer
dc Vda -0.08 0.08 0.005
wrdata ota_dc.dat i(Vsh)
* the replica: Gm from the vs taps (1 V AC apart) to the plates held together, then the plates'
* admittance (the probe driven 1 V)
alter @Vsp[acmag] = 0.5
alter @Vsn[acmag] = 0.5
alter @Vsn[acphase] = 180
ac lin 3 10k 1meg
wrdata rep_gm.dat i(Vpl)
alter @Vsp[acmag] = 0
alter @Vsn[acmag] = 0
alter @Vpl[acmag] = 1
ac lin 3 10k 1meg
wrdata rep_y.dat i(Vpl)
* the plates as held (rst = 1): the ota's side parted
alterparam rst_lvl = 1
reset
alter @Vpl[acmag] = 1
ac lin 3 10k 1meg
wrdata rep_yh.dat i(Vpl)
alter @Vpl[acmag] = 0
* one MIM unit
ac lin 3 10k 1meg
wrdata mim.dat i(Vmim)
.endc
