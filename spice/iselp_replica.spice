* iselp_replica: the calibration's replica integrator (hand-written).
*
* One ota of the filter's kind, both of its pairs driven by the ramp input (Gm_r = 2 Gm), its
* own cmfb, and C_R between the plates cp/cn, which are the replica's outputs (the comparator's
* inputs). From a precharge of +Vth the plates integrate -Vs for N clock cycles:
*   v(cp) - v(cn) = Vth - (Gm_r / C_R) * Vs * t,   lock when Gm_r / C_R = r / (N * Tclk).
* Offsets are chopped: at N/2 both the ota's inputs and its outputs are swapped, so its input
* offset and its output current mismatch integrate with opposite signs in the two halves.
*
* Phases (from the logic, through the kit cells below):
*   rst = 1, pre = 1  precharge: cp -> vth_p, cn -> vth_n; ota inputs at vcm; ota outputs shorted
*                     to each other and parted from the plates, so no offset current reaches them
*   rst = 0, pre = 0  integrate: inputs on the vs taps, outputs on the plates, both per chop
*   rst = 1, pre = 0  hold: outputs parted from the plates and shorted; the comparator decides
*
* iselp_replica_loop opens the cmfb loop at cmc (cmc_o: cmfb output, cmc_i: ota input) for the
* Tian probe; iselp_replica joins them.

.subckt iselp_replica_loop vs_p vs_n vth_p vth_n vcm bias rst pre chop en outp outn vdda vssa cmc_o cmc_i

* ---- switch controls: kit cells on the analog supply (complements for the tgates)
xien   en    vssa vssa vdda vdda enb    sky130_fd_sc_hd__inv_1
xirst  rst   vssa vssa vdda vdda rstb   sky130_fd_sc_hd__inv_1
xipre  pre   vssa vssa vdda vdda preb   sky130_fd_sc_hd__inv_1
xichp  chop  vssa vssa vdda vdda chopb  sky130_fd_sc_hd__inv_1
* s0: integrate, chop = 0 (input -Vs, outputs straight); s1: integrate, chop = 1 (input +Vs,
* outputs crossed)
xn0    rst chop  vssa vssa vdda vdda s0  sky130_fd_sc_hd__nor2_1
xn1    rst chopb vssa vssa vdda vdda s1  sky130_fd_sc_hd__nor2_1
xis0   s0    vssa vssa vdda vdda s0b    sky130_fd_sc_hd__inv_1
xis1   s1    vssa vssa vdda vdda s1b    sky130_fd_sc_hd__inv_1

* ---- ota inputs: both pairs in parallel (same nets), at vcm while rst, else the vs taps
xti0p  vcm  in_p rst rstb vdda vssa tgate
xti0n  vcm  in_n rst rstb vdda vssa tgate
* chop = 0: in_p - in_n = vs_n - vs_p = -Vs
xti1p  vs_n in_p s0  s0b  vdda vssa tgate
xti1n  vs_p in_n s0  s0b  vdda vssa tgate
* chop = 1: in_p - in_n = +Vs (the outputs are crossed below, so the plates still ramp down)
xti2p  vs_p in_p s1  s1b  vdda vssa tgate
xti2n  vs_n in_n s1  s1b  vdda vssa tgate

* The replica shares `bias` with the core but is off outside a search: its own tail gates
* (bias_r) take `bias` through a switch while en, and go to vdda otherwise, so that no tail
* unit conducts into the ota's power-down clamps (about 6 uA).
xtbias bias bias_r en enb vdda vssa tgate
xmbpu  bias_r en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xota   in_p in_n in_p in_n o_p o_n cmc_i bias_r en vdda vssa ota
xcmfb  o_p o_n vcm cmc_o bias_r en vdda vssa cmfb

* ---- ota outputs: shorted while rst (precharge and hold), else to the plates per chop
* The short runs through o_m, which carries one MIM unit to vssa: parted from the plates, the
* outputs would carry only their junctions, and the cmfb loop's crossover would reach the ota's
* higher poles at the top codes (42 deg at code 63, ff_hot, stab bench). o_m is parted from both
* outputs while integrating, so it adds nothing to C_R.
xtosp  o_p  o_m  rst rstb vdda vssa tgate
xtosn  o_n  o_m  rst rstb vdda vssa tgate
xcom   o_m  vssa sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xto0p  o_p  outp s0  s0b  vdda vssa tgate
xto0n  o_n  outn s0  s0b  vdda vssa tgate
xto1p  o_p  outn s1  s1b  vdda vssa tgate
xto1n  o_n  outp s1  s1b  vdda vssa tgate

* ---- precharge of the plates from the ladder's Vth taps
xtpp   vth_p outp pre preb vdda vssa tgate
xtpn   vth_n outn pre preb vdda vssa tgate

* ---- C_R: the filter's own MIM unit (cap_mim_m3_1 5.245 x 5.245 um, as C1 and C2 in iselp_core;
* design review WR-2), 12 units in two antiparallel halves, so each plate sees the same top/bottom mix,
* and a copy of vout's other loads (DR-2: C_R has the composition of C2tot). The lock is
* Gm_r / C_Reff = r / (N * Tclk) (r = 121/7 = 17.29 from the ladder, N = 16, Tclk = 62.5 ns). About a
* third of C2tot is not MIM: the PGA's 100 fF a side and vout's wiring (the drawn core's extraction),
* which keep their value over the cap corners while the MIM moves +-11%; a C_R of MIM alone moved the
* lock 2.6% / -3.3% against the core at ss_cold / ff_hot (replica bench). So the plates carry the same
* share of fixed capacitance: the count is 12 units, and r (the ladder) is the fine trim, both set from
* the replica bench at tt (fc_pred_mhz against the core's .ac at the same code).
xcra0  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcra1  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcra2  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcra3  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcra4  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcra5  outp outn sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb0  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb1  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb2  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb3  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb4  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
xcrb5  outn outp sky130_fd_pr__cap_mim_m3_1 w=5.245 l=5.245
* The plates' fixed share, drawn as wiring between them (interleaved fingers beside the plates when
* the replica is drawn): vout's wiring (60 fF p-n and about 124 fF a side to vssa, from the drawn
* core's extraction) and the PGA's 100 fF a side, each part to vssa taken across the plates at half
* its value. That keeps C_R's differential total and its MIM share and keeps the common-mode load
* off the replica's cmfb loop: with the copies to vssa, its phase margin at the ramp's start was
* 35 deg at code 0 (stab bench, tt and ff_hot). 165 fF: the copies' 172 fF across the plates, less
* the 10 fF that the plates' own routing below carries, and 3 fF of fine trim of the lock (replica
* bench at tt).
cwpn   outp outn 165f
* the plates' own routing to vssa (estimated)
cwp    outp vssa 20f
cwn    outn vssa 20f
* estimated wire load: ota outputs to the switches
cwop   o_p  vssa 5f
cwon   o_n  vssa 5f
.ends iselp_replica_loop

.subckt iselp_replica vs_p vs_n vth_p vth_n vcm bias rst pre chop en outp outn vdda vssa
xloop vs_p vs_n vth_p vth_n vcm bias rst pre chop en outp outn vdda vssa cmc cmc iselp_replica_loop
.ends iselp_replica
