* ISELP filter core (hand-written): 2nd-order Butterworth Gm-C low-pass, fully differential.
*   C1*s*v1   = Gm*(vin - vout)          OTA1: pair A = vin, pair B = -vout
*   C2*s*vout = Gm*v1 - Gm*vout          OTA2: pair A = v1,  pair B = -vout (damping)
*   w0 = Gm/sqrt(C1tot*C2tot), Q = sqrt(C2tot/C1tot) = 0.707 with C1tot = 2*C2tot.
* Totals count every load on the node, not only the MIM (design review DR-2). The core is drawn
* (layout/iselp_core.tcl) and simulated from its extraction, whose wiring is far more than the
* first estimate (25 fF a node): per side, counting a capacitance between p and n twice, about
* 0.5 pF on v1 (0.32 pF of it p-n: mostly the MIM units' plate-edge fringe, about 5.5 fF a unit)
* and about 0.35 pF on vout, which also carries the PGA (100 fF a side), two DTMOS pairs and CMFB2.
* So the non-MIM part is about 7% of C1tot but 25% of C2tot; the MIM moves +15% / -14% at the cap
* corners and the rest does not, so Q falls at ss_cold and rises at ff_hot by about 1% each way
* (the mirror pole's share of the excess phase is nearly flat: f0/fp = 0.017 at all three).
* To keep that spread inside the +-1% of DR-2, the drawing keeps vout's wiring short (C2 as one
* block at the top of the array, spaced vout lanes and buses) and lets v1p/v1n couple (adjacent
* lanes). The counts and the unit were then set on the extracted core (benches/core.sp, mid code):
* C1 = 26 units, C2 = 10 units of one MIM unit, 5.245 x 5.245 um (about 58 fF): q = 0.7072 /
* 0.7001 / 0.7140 and fc = 1.067 / 1.084 / 1.037 MHz at tt / ss_cold / ff_hot. A pair of C1 units
* moves Q by about 4% and the unit's size moves Q and fc together, so fc lands 7% above 1 MHz at
* the mid code to centre Q (the calibration takes the rest).
* No phase-lead resistors: a res_high_po in series with each half (zero on the OTA pole) cancels
* the excess phase at tt, but its R*C moves +27% / -24% at ss_cold / ff_hot (res and cap corners
* move together) while the OTA's excess phase moves -12% / +15% (docs/failures.md).
* Each array is two antiparallel halves: each node carries one top-plate set and one bottom-plate
* set.
* Subcircuits: ota and cmfb come from the xschem cells (build/ota.spice, build/cmfb.spice).

* ---------------------------------------------------------------------------------------------
* The drawn core (layout/iselp_core.tcl) with each CMFB loop open at its cmc net (cmcN_o: cmfb
* output, cmcN_i: ota input): the circuit that LVS compares, without wiring.
.subckt iselp_core_dev vinp vinn voutp voutn vcm bias en vdda vssa cmc1_o cmc1_i cmc2_o cmc2_i v1p v1n
*     ina_p ina_n inb_p inb_n out_p out_n cmc    bias en vdda vssa
XOTA1 vinp  vinn  voutn voutp v1p   v1n   cmc1_i bias en vdda vssa ota
XOTA2 v1p   v1n   voutn voutp voutp voutn cmc2_i bias en vdda vssa ota
*      out_p out_n vcm cmc    bias en vdda vssa
XCMFB1 v1p   v1n   vcm cmc1_o bias en vdda vssa cmfb
XCMFB2 voutp voutn vcm cmc2_o bias en vdda vssa cmfb

* C1 array, half a: top plates on v1p, bottom plates on v1n; 13 units a half.
XC1a0  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a1  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a2  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a3  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a4  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a5  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a6  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a7  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a8  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a9  v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a10 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a11 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1a12 v1p v1n sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
* C1 array, half b: top plates on v1n, bottom plates on v1p.
XC1b0  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b1  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b2  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b3  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b4  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b5  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b6  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b7  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b8  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b9  v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b10 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b11 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC1b12 v1n v1p sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
* C2 array, half a: top plates on voutp, bottom plates on voutn; 5 units a half.
XC2a0  voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2a1  voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2a2  voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2a3  voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2a4  voutp voutn sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
* C2 array, half b: top plates on voutn, bottom plates on voutp.
XC2b0  voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2b1  voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2b2  voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2b3  voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
XC2b4  voutn voutp sky130_fd_pr__cap_mim_m3_1 W=5.245 L=5.245
.ends iselp_core_dev

* ---------------------------------------------------------------------------------------------
* The core with each CMFB loop open, and the wiring of the drawn core: for the Tian probe of
* benches/stab.sp, which simulates this schematic level.
.subckt iselp_core_loops vinp vinn voutp voutn vcm bias en vdda vssa cmc1_o cmc1_i cmc2_o cmc2_i
X1 vinp vinn voutp voutn vcm bias en vdda vssa cmc1_o cmc1_i cmc2_o cmc2_i v1p v1n iselp_core_dev
* Wiring of the drawn core, from its extraction (signoff extract signoff/iselp_core.toml
* iselp_core, capacitance only), lumped on the core-level nets: a capacitance to a rail or to a
* node inside an ota or cmfb is put to vssa; the cmc nets' on the cmfb side. Inside the ota and
* cmfb nothing is added (their own benches run without wiring).
Cw1 vinp vinn 6.0f
Cw2 vinp cmc1_o 0.7f
Cw3 vinp vssa 28.7f
Cw4 vinn voutn 4.2f
Cw5 vinn vssa 23.8f
Cw6 v1p v1n 161.2f
Cw7 v1p voutp 9.2f
Cw8 v1p voutn 2.9f
Cw9 v1p cmc1_o 0.8f
Cw10 v1p vssa 136.3f
Cw11 v1n voutp 3.4f
Cw12 v1n voutn 10.0f
Cw13 v1n cmc1_o 0.2f
Cw14 v1n vssa 151.5f
Cw15 voutp voutn 59.7f
Cw16 voutp cmc2_o 0.9f
Cw17 voutp vssa 108.8f
Cw18 voutn cmc2_o 0.3f
Cw19 voutn vssa 139.0f
Cw20 cmc1_o vssa 57.0f
Cw21 cmc2_o vssa 51.7f
.ends iselp_core_loops

* ---------------------------------------------------------------------------------------------
* The filter core, both CMFB loops closed: the drawn block (benches simulate its extraction).
.subckt iselp_core vinp vinn voutp voutn vcm bias en vdda vssa
X1 vinp vinn voutp voutn vcm bias en vdda vssa cmc1 cmc1 cmc2 cmc2 v1p v1n iselp_core_dev
.ends iselp_core
