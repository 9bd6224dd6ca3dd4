# ISELP blocks: ports, conventions, sizes and the range budget

This page fixes what each block promises to the level above it, so that blocks drawn apart fit
together. Limits are the specification's (ISELP specification, section Rows); measured figures
are in the README's results table and docs/records.md, each with the run that made it. Where a
block departs from the plan, the row says so and docs/failures.md says why.

## Conventions

- Supplies: `vdda` (analog, the corner's vdd: 1.62 / 1.8 / 1.98 V), `vssa` = 0, `vccd` (logic,
  equal to vdda at every corner). `vcm` = 0.6 V and `vref` = 1.2 V come from the bench.
- Logic levels on analog control pins (`en`, `boost`, switch controls, DAC bits) are full swing
  vssa..vdda, driven by sky130_fd_sc_hd cells on vccd. Active high unless the name ends in `b`.
- `en` = 0 (power-down): the block draws no static current, and every node it owns is clamped
  to a rail or held at a known level (no node left to drift). Bias gates of PMOS go to vdda,
  of NMOS to vssa.
- Devices: every hand-written MOS has ad/as/pd/ps; no `m=` on the project's own subcircuits
  (repeat instances); `nf` for fingers. Resistors are res_high_po (never res_xhigh_po);
  capacitors cap_mim_m3_1.
- Differential sign: a positive (x_p - x_n) at an input that is "non-inverting" drives
  (out_p - out_n) positive.

## Bias distribution (one current, everything scales with it)

```
bias (PTAT core, iref = 2 Ic) --> idac master (9 units) --> idac: Iu * (24 + code) sunk from `bias`
bias's CTAT offset ioff = VGS/R2 -----------------------------------> also sunk from `bias`
`bias`: gate and drain of a PMOS master of 3 tail units (spice/iselp_bias.spice)
every tail in ota / cmfb (core and replica) = tail units, gate = `bias`, source = vdda
```

- **Tail unit**: `sky130_fd_pr__pfet_01v8_lvt` W=2 L=8 nf=1, source at vdda, gate at `bias`
  (strong inversion). Each carries (ioff + Iu*(24 + code)) / 3; every consumer of `bias` uses
  whole tail units (or units in series for a fraction), so its current is an exact multiple of
  the master's.
- **Iu**, the DAC's unit current, scales as 1/R of the bias core's resistor (8 units of 40 um):
  the one number that rescales every tail. idac bench (schematic, the CI run of the README's
  results table): Iu = 43.2 / 31.4 / 56.2 nA at tt / ss_cold / ff_hot.
- In power-down the top level pulls `bias` to vdda.

## Range budget, in Gm

The pairs run in weak inversion, so each pair's Gm follows its tail current, which follows the
DAC's total current I(code) = ioff + Iu*(24 + code). The DAC is 6-bit binary (WR-3 of the design
review of the whole circuit), so its span is fixed by the offset: I(63)/I(0) = 3.11 / 2.92 /
3.22 at tt / ss_cold / ff_hot (idac bench, schematic, the same CI run). The passives set that
span: Iu follows 1/R of the bias resistor (res_high_po, -15% / +14% at the kit's corners) and the
needed Gm follows the nodes' capacitance (MIM -14% / +15%, about three quarters of each node), so
the passives alone move the needed Gm about 1.8:1, and where the transistors run the other way
(ss and cold with the passives low needs the least Gm, ff and hot with them high the most) they
add to it. The offset ioff is CTAT, so the needed code moves less with temperature than the PTAT
core alone would (44% from -40 to 85 C against the filter's 30%).

| term | what moves the needed Gm | where it is measured |
|---|---|---|
| process and temperature | the held code at the three corners | main, extracted core (the README's results table, the same CI run) |
| the passives against the transistors | held codes 4 (ss_rc_low) and 52 (ff_rc_high) | make record-crossings-main (docs/records.md) |
| supply and the rest of the allowed range | held codes at {ss, ff} x {1.62, 1.98 V} x {-40, 85 C} | make record-wr6 (docs/records.md) |
| bias mismatch (3 sigma) | the code's spread over mismatch seeds at tt, ss_cold, ff_hot | make record-dr5, make record-mismatch (docs/records.md) |
| spare | 4 LSB at each end: every needed code in 4..59 | all of the above |

Quantization: one LSB is 1/(N0eff + code) of the current, N0eff = N0 + ioff/Iu = 29.9 at tt
(idac bench). In fc it is 2.4% at code 4 at ss_rc_low and 1.8% at code 19 at tt (fixed-code runs
of the top level, docs/failures.md), so half an LSB is up to 1.2% of fc at the low end, over WR-3's
1% (signoff/pending, range_lsb): a 6-bit binary DAC that spans the passives' 1.8:1 and the
transistors' share cannot hold 2% an LSB. The top: at ff and 85 C the otas' Gm stops rising with
the current (the DTMOS pairs' source-drain headroom, 0.10 to 0.17 V there), between codes 48 and 63 at ff_hot,
whose search ends far below (no trial there goes above code 32), and beyond code 63 at ff_rc_high; the model's DAC law is fitted under that
peak (meas/model_bench.py).

## Cells (xschem, one a file, with a symbol each)

| cell | ports (in this order) | function and sizes (the reasons are beside the devices in each schematic) |
|---|---|---|
| ota | ina_p ina_n inb_p inb_n out_p out_n cmc bias en vdda vssa | The specification's symmetrical current-mirror OTA: i(out) = Gm*((ina_p-ina_n)+(inb_p-inb_n)). Two DTMOS pairs (pfet_01v8_lvt W=22 L=0.55 nf=4, each device's well on its gate, weak inversion), each on 2 tail units; the pairs' drain currents summed in diode-connected nfet_01v8_lvt loads (2 x W=0.5 L=0.5 a side on two res_high_po strips of degeneration) and mirrored 1:1 to the outputs through W=3 L=1.5 cascodes whose gates sit on the tails' nodes; PMOS output sources of 2 1/3 tail units with a W=16 L=0.5 cascode in its own well; NMOS sinks under the output cascodes, driven by the cmfb at `cmc`, take the surplus (1/3 unit). en-gated followers lift the output-source nodes at en. Bench figures (ota bench): Gm a pair, mirror pole fp >= 50 MHz, A0 >= 60 dB, VSG and source-well current when hot. |
| cmfb | out_p out_n vcm cmc bias en vdda vssa | Integrating common-mode feedback: two pfet_01v8_lvt W=2 L=4 sense pairs (out vs vcm) on half a tail unit each, an nfet_01v8 W=3 L=3 mirror, and RZ (16 res_high_po strips) + CZ/CK (MIM) on `cmc`, which drives the ota's sinks; CK starts CZ's charge from en's edge. Output common mode within 20 mV of vcm on the ota bench (8 seeds), but lost in 3 of 30 seeds in the core, where the ota's output-source surplus runs out (docs/failures.md); loop phase margin >= 45 deg (stab bench). |
| bias | en boost iref cg ioff vdda vssa | Subthreshold PTAT beta-multiplier (K = 8, R = 8 x 40 um res_high_po) with cascodes for supply rejection; iref = 2 Ic into the idac's master; a CTAT offset ioff = VGS/R2 sunk from the DAC's output node; a boost pull-up of the idac's common gate while boost; a static start-up hold (thick-oxide Mspu stack) so that an .op finds the running state. Generated by xschem/bias_idac.py. |
| idac | b5 b4 b3 b2 b1 b0 iref cg ibias en boost vdda vssa | 6-bit binary NMOS DAC in strong inversion: sinks Iu*(24 + code) from `ibias`; unit = two thick-oxide nfet_g5v0d10v5 W=0.42 L=20 in series, bit k = 2^k units, each steered to ibias or vdda; master 9 units; common gate 96 units, 3.3 to 3.4 pF (limit 5 pF); gm/Id of a unit <= 10 /V at every corner (idac bench). While boost, the master is buffered (a follower drives cg). Generated by xschem/bias_idac.py. |
| ladder | vref en pol vs_p vs_n vth_p vth_n vdda vssa | res_high_po string from vref to vssa (off when en = 0): vth_p/vth_n = 0.6 V +- Vth/2 and vs_p/vs_n = 0.6 V +- Vs/2 for vref = 1.2 V, with r = Vth/Vs = 121/7 = 17.29 from unit counts (r carries the replica's fine trim). pol = 1 swaps both pairs. |
| comparator | clk az en inp inn vcm outp outn vdda vssa | Auto-zeroed two-stage preamplifier (pfet_01v8_lvt followers, nfet_01v8_lvt pairs with res_high_po loads, output offset stored on MIM), StrongARM and NAND latch. az (the logic's rep_pre) auto-zeroes during the precharge; the plates see 1.6 fF a side (0.16% of C_R) and no kickback. outp = 1 when inp > inn on clk's rising edge. Residual offset sigma <= 1 mV over 8 seeds, driven from the replica (comparator bench). Generated by xschem/comparator.py. |
| tgate | a b ctl ctlb vdda vssa | CMOS transmission gate: a-b conducts when ctl = 1 (ctlb = 0). |

## Hand-written SPICE levels (spice/)

| subcircuit | ports | contents |
|---|---|---|
| iselp_core | vinp vinn voutp voutn vcm bias en vdda vssa | OTA1 (A: vin, B: -vout), OTA2 (A: v1, B: -vout), CMFB1, CMFB2; C1 = 26 and C2 = 10 units of one 5.245 um MIM unit, set on the drawn core's extraction (Q 0.700..0.714 over the corners, core bench). No wire loads: the benches simulate the drawn core's extraction (layout/iselp_core.tcl), which carries them. |
| iselp_core_dev | as iselp_core, then cmc1_o cmc1_i cmc2_o cmc2_i v1p v1n | the devices of the drawn core with each CMFB loop open: the circuit that LVS compares. |
| iselp_core_loops | as iselp_core, then cmc1_o cmc1_i cmc2_o cmc2_i | the core with each CMFB loop open and the extraction's wiring lumped, for the Tian probe (stab). |
| iselp_bias | en boost b5..b0 bias vdda vssa | bias and idac, the PMOS master of 3 tail units on `bias`, its power-down pull-up, estimated wire loads. |
| iselp_replica | vs_p vs_n vth_p vth_n vcm bias rst pre chop en outp outn vdda vssa | ota (both pairs take the ramp input), cmfb, C_R of 12 units of the filter's 5.245 um MIM unit, chop and precharge tgates; copies of vout's wiring and PGA load as estimated wiring across the plates, so that they add to C_R but not to the cmfb loop's common-mode load; the outputs shorted through a node with one MIM unit to vssa while rst. |
| iselp | vinp vinn voutp voutn vcm vref clk rst_n en cal locked range_err code5..code0 vdda vssa vccd | the whole circuit; the logic (iselp_cal) and its sky130_fd_sc_hd interface cells on vccd. |

## Calibration logic (rtl/iselp_cal.sv)

Ports: clk rst_n en cal cmp -> code[5:0] boost pol rep_en rep_rst rep_pre rep_chop cmp_clk
locked range_err.

- rep_en: replica, ladder and comparator on (only while calibrating).
- Replica phases: rep_pre=1, rep_rst=1: precharge C_R to +Vth (inputs at common mode), and the
  comparator auto-zeroes (its az is rep_pre);
  rep_pre=0, rep_rst=0: integrate -Vs for N = 16 clocks, rep_chop toggling at N/2, then one
  cmp_clk pulse while the ota still drives C_R; cmp = 1 means the ramp has not crossed zero (Gm
  too small): keep the trial bit; rep_rst rises as the pulse ends (outputs parted and shorted).
- A search is 6 trials, MSB first, each: code change, settle window (2 us), precharge (0.5 us),
  integrate, compare. A search that ends at code 0 or 63 raises range_err.
- boost lasts 2 us at each en rise (the idac's buffered master); a warm wake raises locked 44
  clocks (2.75 us) after the boost, once the bias is within 1% (wake bench, row wake_lock_bias).
