* ISELP filter core (hand-written): 2nd-order Butterworth Gm-C low-pass, fully differential.
*   C1*s*v1   = Gm*(vin - vout)          OTA1: pair A = vin, pair B = -vout
*   C2*s*vout = Gm*v1 - Gm*vout          OTA2: pair A = v1,  pair B = -vout (damping)
*   w0 = Gm/sqrt(C1tot*C2tot), Q = sqrt(C2tot/C1tot) = 0.707 with C1tot = 2*C2tot.
* Totals count every load on the node, not only the MIM (design review DR-2): besides the MIM,
* v1 carries OTA1's outputs, OTA2's pair A wells and CMFB1's gates; vout carries the PGA
* (100 fF a side), OTA1's and OTA2's pair B wells, OTA2's outputs, CMFB2 and more wiring.
* Both arrays use one MIM unit, 5.6 x 5.6 um (about 66 fF), C1 = 28 units, C2 = 12 units, and
* the unit size was chosen with the counts so that, on the core bench at tt (benches/core.sp,
* schematic, mid code, Gm = 8.2 uS a pair), fc = 0.985 MHz and Q = 0.707: C1tot/C2tot is a
* little above 2, which pre-compensates the OTAs' excess phase at typical (mirror pole
* fp ~ 61 MHz, 0.8 deg at 1 MHz, benches/ota.sp) (DR-1). Counts come in pairs (two equal
* antiparallel halves), so one pair of C1 units moves Q by ~3.5%; the unit's size is the fine
* step. Q falls at ss_cold and rises at ff_hot by about 0.8% each way (core bench: 0.7015 /
* 0.7069 / 0.7127 at ss_cold / tt / ff_hot): the MIM moves +-15% at the cap corners while the
* non-MIM loads, 3% of C1tot but 13% of C2tot (mostly the PGA), do not, and the mirror pole moves
* the same way.
* No phase-lead resistors: a res_high_po in series with each half (zero on the OTA pole) cancels
* the excess phase at tt, but its R*C moves +27% / -24% at ss_cold / ff_hot (res and cap corners
* move together) while the OTA's excess phase moves -12% / +15% (docs/failures.md).
* Each array is two antiparallel halves: each node carries one top-plate set and one bottom-plate
* set.
* Subcircuits: ota and cmfb come from the xschem cells (build/ota.spice, build/cmfb.spice).

* ---------------------------------------------------------------------------------------------
* The core with each CMFB loop open at its cmc net (cmcN_o: cmfb output, cmcN_i: ota input),
* for the Tian probe of benches/stab.sp; iselp_core below joins each pair.
.subckt iselp_core_loops vinp vinn voutp voutn vcm bias en vdda vssa cmc1_o cmc1_i cmc2_o cmc2_i
*     ina_p ina_n inb_p inb_n out_p out_n cmc    bias en vdda vssa
XOTA1 vinp  vinn  voutn voutp v1p   v1n   cmc1_i bias en vdda vssa ota
XOTA2 v1p   v1n   voutn voutp voutp voutn cmc2_i bias en vdda vssa ota
*      out_p out_n vcm cmc    bias en vdda vssa
XCMFB1 v1p   v1n   vcm cmc1_o bias en vdda vssa cmfb
XCMFB2 voutp voutn vcm cmc2_o bias en vdda vssa cmfb

* C1 array, half a: top plates on v1p, bottom plates on v1n; 14 units a half.
* Unit 5.6 x 5.6 um (about 66 fF).
XC1a0  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a1  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a2  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a3  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a4  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a5  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a6  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a7  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a8  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a9  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a10 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a11 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a12 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1a13 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
* C1 array, half b: top plates on v1n, bottom plates on v1p.
XC1b0  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b1  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b2  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b3  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b4  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b5  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b6  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b7  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b8  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b9  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b10 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b11 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b12 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC1b13 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6

* C2 array, 6 units a half, same unit (one common-centroid array with C1).
XC2a0 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2a1 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2a2 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2a3 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2a4 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2a5 voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b0 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b1 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b2 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b3 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b4 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
XC2b5 voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6

* Wiring, until the core is drawn and extracted:
* estimated wire load: v1 net, ~250 um of met2/met3 (~15 fF) plus its share of the C1 bottom plates to substrate (~10 fF)
Cw1p v1p vssa 25f
* estimated wire load: v1 net, as v1p
Cw1n v1n vssa 25f
* estimated wire load: vout net, ~300 um of met2/met3 to the port and both OTAs (~20 fF) plus its share of the C2 bottom plates (~5 fF)
Cw2p voutp vssa 25f
* estimated wire load: vout net, as voutp
Cw2n voutn vssa 25f
.ends iselp_core_loops

* ---------------------------------------------------------------------------------------------
* The filter core: both CMFB loops closed.
.subckt iselp_core vinp vinn voutp voutn vcm bias en vdda vssa
X1 vinp vinn voutp voutn vcm bias en vdda vssa cmc1 cmc1 cmc2 cmc2 iselp_core_loops
.ends iselp_core
