# Design failures

Each design failure met while building ISELP: what failed, its cause, and the fix. Figures name
the run that showed them (bench, corner) and whether they come from the schematic or the model.

## bias, idac, ladder, tgate

- **idac: DNL at the process corners (schematic).** benches/idac.sp at ss_cold gave dnl_31_32 =
  +0.68 LSB (ff_hot -0.55, tt 0.02). Cause: each bit was one device with nf = 2^k fingers of the
  unit; the kit scales its corner Vth shift (delvto) with the instance's total W, so a 1-finger and a
  32-finger device of the same finger shift differently at ss and ff. Fix: every current device is
  a separate unit instance (W = 0.5, vector instances M6[31:0] ...); DNL now <= 0.035 LSB at all
  three corners. The bias core's K = 8 and 5x mirrors were changed the same way.
- **idac: offset part did not track the code units.** N0 as 24 devices W = 0.5 L = 4 (a tenth of the
  gate area) gave n0_units = 53 / 64 / 69 at ss_cold / tt / ff_hot. Cause: another L tracks the
  L = 12 units only to -17/+8 % in moderate inversion, which widens the range the search must cover.
  Fix: N0 = 64 unit devices; unit L 12 -> 8 to hold the common gate at 2.8 pF (64.6-64.8 units now).
- **idac: 37 nA in power-down at ff_hot** (ipd_na = 37.2). Cause: a bit inverter's pfet_01v8 at
  L = 0.15 leaks about 50 nA/um at ff 85 C with its bit held at 1 (0.1 pA/um at L = 0.35). Fix: every
  small pfet in bias, idac, ladder and tgate at L = 0.35; ipd_na = 0.35 at ff_hot.
- **idac: model binning failure.** A unit finger of W = 0.42 stopped ngspice (ngbehavior=hsa) with
  "could not find a valid modelname" once nf >= 10 (W = 8.4 nf = 20): W/nf lands a rounding below
  the bin's 0.42 um. Fix: unit width 0.5 um.
- **idac bench: false DNL of 13 LSB at tt.** The 0 V probe currents (Vdac, Vtm) carried an error of
  up to 0.4 uA after each code step, decaying over about 10 us, while every device current was
  steady. Cause: ngspice's trapezoidal integration. Fix: `.option method=gear` in benches/idac.sp
  and benches/ladder.sp; the probe current now equals the sum of the device currents.
- **bias: slow core (exploratory run, /tmp, ss -40 C).** With the PMOS mirror at W/L = 2/4 (strong
  inversion) and K = 8 as W/L = 32/2, the core current was still 1.5 % high 1.6 us after en. Cause:
  a large, low-gm pg node. Fix: PMOS W/L = 4/1 and NMOS W/L = 2/1 (x8): core settled in about 0.5 us.

Second build (the corners issue: a strong-inversion binary DAC, WR-3/WR-4/WR-5; exploratory runs in
/tmp, schematic):

- **bias: reference moved 3.4% from 1.62 to 1.98 V** (operating-point deck, tt). Cause: the DIBL of
  the L = 1 pair device, whose VDS follows vdda. Fix: NMOS cascodes on both halves of the pair
  (0.6%).
- **bias: sigma of Iu 4.4% over 8 seeds** (tt). Cause: the PMOS mirror in moderate inversion and the
  pair's offset against its 65 mV delta-V. Fix, partial: K as 4:32 of W = 4 L = 2 and PMOS W = 2 L = 8
  (2.95%); the rest is in the range budget (docs/blocks.md).
- **idac in strong inversion made the start-up slow** (startup bench: 7.2 / 8.0 / 9.9 us at ff_hot / tt
  / ss_cold against 5). Cause: the 4.6 pF common gate of thick-oxide units charged by iref (0.49 uA)
  alone, then settling with C/gm of 1.35 us. Tried and dropped: a one-way native follower (latched at the
  core's start-up overshoot, the tails at 6x final), a fixed boost current into iref (24-266% overshoot
  at ff_hot, no gain at ss_cold). Fix: the master buffered by a follower while `boost` lasts (2 us), then
  a plain diode again: 2.0 / 4.7 / 2.0 us.
- **bias: the core held in its start-up at ss, -40 C** (core deck). Cause: the standard-Vt release device
  let go only after ng overshot; at -40 C the final ng sits below its threshold. Fix: an lvt release
  device, Ic doubled, the pair at L = 1.
- **bias: the follower's clamp kicked the common gate** (wake deck): clamping md to vssa when boost fell
  coupled a 0.6 V step into the gate (tails 2.4% off at ff_hot). Fix: md clamped only in power-down, the
  follower cut off at its source.
- **idac: the reference rose 44% from -40 to 85 C while the filter needs 30%**, which widened the range
  that the DAC must cover. Fix: a CTAT offset current VGS/R2 (0.25 uA at tt) beside the DAC; a first
  sizing of 1 uA over-corrected (ff at -40 C needed code -11).
- **idac: the search ran out of range where the passives run against the transistors** (main,
  extracted core, logic in d_cosim, `make record-crossings-main`). At ss, 1.62 V, -40 C with the
  resistors and capacitors low it held code 0 with range_err (fc 1.061 MHz); at ff, 1.98 V, 85 C with
  them high, code 63 with range_err (fc 0.953 MHz). Cause: the DAC's span (N0 = 44, a master of 13
  units: I(63)/I(0) = 2.20 at tt) was sized at the sign-off corners, where the transistors' spread
  partly cancels the passives'; the passives alone move the needed Gm about 1.8:1 (res_high_po sets
  Iu, the MIM the need), and at these crossings the transistors add to it. The replica bench's
  fixed-code lock (+5.2% at ss_rc_low) had been taken as the calibration's error there; main shows
  otherwise. Fixed-code runs of the top level (exploratory, /tmp decks: the logic's held-state model,
  extracted core, codes 0 to 63) put the need at about codes -4 and 72 on that DAC, and showed the
  otas' Gm stop rising near the top at ff, 85 C (the DTMOS pairs' source-drain falls to 0.10 V at
  2.3 times the mid-code current, ota bench at ff_rc_high: Gm 9.3 uS at most). Fix: N0 = 24 and a
  master of 9 units (Iu 30 -> 43 nA at tt; span 3.11 / 2.92 / 3.22 at tt / ss_cold / ff_hot, idac
  bench): codes 4 and 52 at the two crossings, range_err 0, fc 1.002 and 0.962 MHz (make
  record-crossings-main), code 19 at tt (make sim-main). Its cost, an LSB of up to 2.4% of fc at the
  low end, is on signoff/pending (range_lsb). Two rows moved with the span and were mended: the core's
  v1 cmfb loop at code 0, ff_hot, fell to 44.3 deg with the lower bottom current (stab bench), so RZ
  went from fourteen to sixteen strips (48.3 deg; eighteen gave 46.0 deg, the replica's hold at code
  63 falling); and the model bench stopped at ff_hot, where Gm at code 63 (10.08 uS) no longer
  exceeds code 48's (10.11 uS): the model's DAC law is fitted over the codes below that peak
  (meas.model_fit.rising), model_match 1.28% at ff_hot. Looked at and left out: the otas' mirror
  loads twice as wide, or their degeneration halved (exploratory, the extracted netlist edited, not
  drawn), raise that Gm ceiling (11.0 and 11.7 uS at 3 uA, ota bench at ff_rc_high) but move core_q
  out of 0.700..0.714 at ss_cold and ff_hot (0.6996 / 0.7153 and 0.6962 / 0.7117, core bench).

## ota, cmfb, iselp_core

- **ota: the planned tracking degeneration (triode DTMOS, gates on the inputs) did not give D = 2.**
  Exploratory pair run (/tmp, tt, schematic): sized W/L = 0.25 x the pair's, it gave D ~ 12, a
  conductance that rose 31% at +-30 mV, and one set by exp(dVt/nUT) of its own threshold, so a few
  mV of mismatch move Gm by several %. Cause: the L = 1.6 triode device at VDS ~ 0 does not share
  the short pair's threshold (roll-off, DIBL at 0.7 V), and weak-inversion conductance is
  exponential in Vt. A res_high_po degeneration to D = 1.36 instead raised the core's noise to 188
  uVrms (limit 200). Fix: undegenerated pairs (D = 1): Gm 8.5 uS a pair, core noise 111 uVrms, THD
  0.53% at ss_cold (exploratory core transient, 60 mVpp, 100 kHz, fixed bias).
- **ota: fold sinks near triode made the non-dominant pole 46 MHz.** Exploratory ota run (tt): with
  the fold at 0.28 V the degenerated sinks sat at VDS = 0.16 V; their gate-drain capacitance took
  the fold node from 28 to 46 fF. Fix: Rc = 270 k (fold at 0.31 V) and 58 mV of sink degeneration;
  fp_mhz = 62 (tt), 54 (ff_hot).
- **ota: exploratory runs without the kit's ngbehavior=hsa.** Plain ngspice with `.lib` gave a
  5-finger sink (nf = 5) 1.28 uA instead of 1.92 uA: without hsa the kit's bins are picked on the
  total W. Fix: exploratory runs use the .spiceinit that signoff writes (ngbehavior=hsa); every
  ratio is still made of identical single-finger instances.
- **cmfb: output common mode 8.5 mV high at rest, 18 mV at +-150 mV (ota bench fixture, ss_cold).**
  Cause: the sense pairs' tails are two tail units in series (3% below half a unit) and the cmc
  diode runs at VDS = VGS against the controlled sink's 0.3 V. Fix: the fold sinks' resistor units
  1.8% short (14.73 k): cm0_err_mv = 0.7 / 2.1 / 0.5 at tt / ss_cold / ff_hot.
- **ota: A0 = 46 dB at ss, 85 C, 1.62 V (exploratory crossing, benches/ota.sp deck).** Cause: the
  cmfb's W/L = 0.25 DTMOS sense devices ran at VSG = 0.47 V; their source-well junctions (5 nA when
  hot) load the ota's outputs. Fix: sense pairs W = 2 L = 2 (VSG ~ 0.35 V): 55.6 dB there, 59.2 dB
  at ff_hot, 61.8 dB at tt (still short of 60 dB when hot; listed in the report).
- **ota: 49 nA in power-down at ff_hot (exploratory core run, en = 0, bias at vdda).** Cause: pp and
  pn were clamped to vdda, so each off lvt output cascode (W = 4 L = 1) leaked 11.5 nA into the
  clamped output. Fix: pp and pn clamped to vssa: 3.6 nA for the whole core.
- **iselp_core: the phase-lead resistors of DR-1 doubled the Q spread over corners.** benches/core.sp
  with a res_high_po in series with each cap half (zero on the OTA pole at tt): q = 0.695 / 0.707 /
  0.719 at ss_cold / tt / ff_hot. Cause: the lead's R*C_MIM moves +27% / -24% (res and cap corners
  move together) while the OTA's excess phase moves -12% / +15%. Fix: no lead resistors; the C1/C2
  ratio (28:12 units) pre-compensates the excess phase at tt: q = 0.700 / 0.706 / 0.714.
- **ota bench: a DC sweep settled on a false point** (outputs at 1.2 V, bias node at 0.56 V) that
  breaks KCL at `bias` by 6.6 uA, so not an equilibrium of the circuit; op and transient from
  power-down reach the right one. Fix: the output common-mode test is a slow transient.

Second build (the corners issue: the specification's symmetrical current-mirror OTA, WR-4; exploratory
runs in /tmp unless named, schematic):

- **ota: a regular-Vt mirror was too noisy** (nfet_01v8 W = 4 L = 1: 253 nV/rtHz at 100 kHz, the mirror
  95% of the noise, mostly 1/f). Fix: lvt mirror devices.
- **ota: an lvt self-cascoded mirror gave A0 = 50 dB and fp = 27 MHz.** Cause: equal thresholds left the
  bottom device at VDS = 84 mV, and wide cascode gates loaded dp. Fix: cascode gates from the tails'
  nodes sa / sb.
- **ota: degeneration against the mirror pole.** gm*R = 0.7 gave fp = 27 MHz (the pole is
  gm / (1 + gm*R) over 16 fF of pair drains). Fix: W = 1 L = 0.5 mirrors on one 15 kohm unit: fp 61 MHz.
- **ota: mirror ratio 6% low, output common mode 45 mV off.** Cause: the diode side's VDS (0.58 V) against
  the output side's (0.28 V). Fix: a cascode in the diode branch too.
- **ota: a false operating point with every filter node near vdda** (core_thd trim failed at ss_cold).
  Cause: with the next pairs off, the fixed PMOS output sources out-pulled the mirrors, and the cmfb
  controlled only 0.4 uA. Fix: cmfb-driven NMOS sinks under the output cascodes, able to take the whole
  source current; the core bench releases a core clamped high and it recovers (0.4-0.8 mV of vcm).
- **cmfb: output common mode 29-143 mV off under mismatch** (ota bench, 8 seeds, tt). Cause: a
  proportional loop of 2-8 uS against ~100 nA of mismatch. Fix: an integrating loop (RZ, CZ) with an
  en-edge start charge (CK): at most 11 mV at rest, 19.7 mV at +-150 mV a side, 8 seeds.
- **cmfb: the loop oscillated at 0.67 MHz** with a slow nfet_01v8 W = 1 L = 8 mirror, and had 26-33 deg
  with RZ = 185 kohm. Fix: a smaller mirror and RZ = 85 kohm with a larger CZ: worst 50.6 deg (stab).
- **cmfb: outputs at vdda for 2 us after en.** Cause: CZ started at vssa, charged by 0.37 uA. Fix: CK from
  cz to en.
- **ota: cascodes shortened for fp cost A0** (57.9 / 54.7 dB at ff_hot with W = 2 L = 1 / W = 1 L = 0.5).
  Kept at W = 3 L = 1.5.
- **ota: Gm of one ota against another, sigma 6.3% over 8 seeds** (ota bench, gm_ratio_pct, tt), from the
  mirrors: W = 1 L = 0.5 to 6 x 1 mirrors all gave 6.5-8% while fp fell to 42-58 MHz; a W = 40 L = 10 mirror
  gave 1.0-1.6% but fp far under 50 MHz. Cause: with the pole held, the ratio's sigma is about
  4*wp*Avt*sqrt(c_gate*C_par)/I: about 6% at 1.5 uA a branch, fp >= 61 MHz at tt (50 at the slow
  crossing) and 45 fF of pair drains on the diode node. Open: the row fc_mismatch (docs/records.md).
- **core: Q 0.7148 at ff_hot with 5.5 um units.** Cause: the MIM's corner against the fixed loads (the
  PGA's 100 fF). Fix: 5.6 um units, Q centred at tt.

## comparator

- **comparator: a PMOS input pair (the plan's choice) made no decision at ss_cold** (exploratory
  deck, 1 mV, ss, -40 C, 1.62 V: x nodes rose 0.28 V in 50 ns). Cause: with the inputs at 0.6 V
  the pair has VSG <= 1.02 V, and pfet_01v8 carries 0.2 uA at W/L = 80/2 there; pfet_01v8_lvt
  works but its Avt (10.9 mV.um) is twice nfet_01v8_lvt's, so 1 mV sigma needs 4x the gate area on
  the replica's integrating nodes. Fix: nfet_01v8_lvt pair W = 120 L = 1 (moderate inversion at
  VGS = 0.6 V): t_dec_ns = 6.2 at ss_cold, offset sigma 0.72 mV from the kit's constants.
- **comparator: 1 mV systematic offset, 0.4 mV hysteresis and a glitch on outp** (exploratory ramp
  deck, tt). Cause: the NAND latch hung directly on the StrongARM outputs loads them unequally
  according to its state, and with standard-Vt cross-coupled PMOS (|Vt| near 1 V) both outputs
  fell to 0.86 V before regenerating, under the NAND's threshold. Fix: two inverters a side, the
  first with a 0.60-0.67 V threshold, and pfet_01v8_lvt cross-coupled devices: offset_mv = -0.05,
  hysteresis below the 0.1 mV ramp step, the losing side dips to 0.90 V at worst (ff, 85 C,
  1.62 V), where that threshold is 0.60 V.
- **comparator: 121 nA idle at ff, 85 C** (exploratory deck, clk low). Cause: pfet_01v8 at
  W = 1 L = 0.15 leaks 57 nA a device at ff, 85 C (0.42 um wide: 4 nA); two sat off in the latch.
  Fix: L = 0.35 for every small PMOS (2 pA): i_idle_na = 0.64 at ff_hot.

Second build (the corners issue: a stage ahead of the StrongARM, WR-1; exploratory decks in /tmp,
schematic):

- **a preamplifier pair straight on the plates was slow or weak.** At 0.6 V common mode an
  nfet_01v8_lvt pair had no room for a tail at ss, -40 C; a pfet_01v8_lvt pair with resistor loads gave
  3.5x (2.6x at ff_hot) at 7.5-8.7 fF in, and its cascode sat in triode at ff_hot. Fix: pfet_01v8_lvt
  source followers (well on the source) ahead of an nfet_01v8_lvt pair at 0.9-1.2 V: 5.9x a stage,
  1.6 fF on each plate.
- **22 ns decision at 1 mV at ss_cold** (in-place deck). Cause: the StrongARM's input reset to vcm was
  kicked to 0.55 V by the clock, and the winning side discharged slowly through a weakly-on pair. Fix:
  reset to vk, a follower's copy at 1.0-1.2 V: 1.9 ns (2.6 ns at ff_hot).
- **5.7 nA in power-down at ff_hot.** Cause: pfet_01v8_lvt current units. Fix: standard-Vt units
  (0.38 nA).
- **the comparator bench's search read missing results** ("+16 mV read as 0" while outp was 1). Cause: in
  ngspice a vector, or a `let` counter, made in one transient run is gone after the next. Fix: values
  carried in shell variables and .csparam times, start values checked before anything is printed.

## iselp_cal (logic and its d_cosim model)

- **d_cosim: the held code could not be applied in a second analysis** (scratch deck: tran search,
  then op and .ac with hold = 1 gave code 0, locked 0). Cause: Icarus's engine (libvvp) runs once
  per ngspice process: a later analysis prints "This VVP simulation has already run and can not be
  reused" and d_cosim's outputs stay 0, so the wrapper's hold mux never runs there (DR-13 assumed a
  restart at reset). Fix: the hold mux is repeated in XSPICE gates in spice/iselp_cal_cosim.spice:
  the same deck gives code 27, locked 1 at the .op and a gain of 27 through the .ac probe. The
  calibration transient must be a run's first analysis.
- **The logic's outputs stayed unknown after rst_n when en was low from power-up** (Icarus; first
  in tests/logic/tb_cosim.sv's first version, then in a power-up with en = 0 and rst_n = 1 from
  time 0 and rst_n pulsed low at 10 ns: code, locked and the replica controls x, 100 ns and 2 us
  after the pulse). Cause: the mode state's clear rst_n & en was a continuous assignment, 0 before
  the flops' processes started, so it never had an edge, and a pulse on rst_n made none either.
  The first fix was a rule for benches (rst_n driven after time 0, en unknown), which an MCU
  holding en low breaks. Fix: the clears are set in always_comb, which runs at time 0 after the
  flops' processes start; the case stays as tests/logic/tb_reset_off.sv, in logic_reset (80
  unknown outputs before, 0 after). The routed logic is unchanged (261 cells, same slacks).
- **idac: DNL spread under mismatch.** 16 fixed seeds of benches/idac.sp at tt (tt_mm models, run in
  /tmp) gave sigma(dnl_31_32) = 0.48 LSB, worst 0.90, with a binary MSB of 32 units. Cause: the
  31 -> 32 step compares 63 units of moderate-inversion devices (gm/Id 20, 2.5 mV sigma(Vt) a unit),
  and more gate area is barred by the start-up (L = 12 gave t_start 4.4 us at ss_cold). Fix: b5 b4
  as three thermometer segments of 16 units: sigma 0.27 LSB at 15->16, 31->32, 47->48 (worst 0.59).

- **main failed in a clean clone whose path held capitals** (.ci/run in a folder from `mktemp -d`,
  before stopping: "Unable to open input file" for /tmp/tmp.mkkff.../iselp_cal_cosim.vvp, the
  path in lower case). Cause: ngspice lowers the case of d_cosim's sim_args, and meas/main_bench.py
  put the project's absolute path there; signoff's own plain decks (wake, thd) link the file into
  the run's folder and passed. Fix: main links the compiled logic into its run folder as
  ./logic.vvp (meas.main_bench.link_logic, with a test on a path with capitals).

## replica, top level, whole-circuit benches

- **replica: the search ended at code 63 (main, tt, schematic).** The first whole-circuit run
  locked at 24.9 us with code 63 and range_err. A traced trial (code 32) showed the ramp from
  +Vth falling 0.21 V/us against the 0.30 V/us that the lock needs. Cause: C_R's plates carry more
  than its MIM: the comparator's input pair (about 0.2 pF a side), the ota's outputs and the
  switches; with 1.01 pF of MIM the effective C_R was about 1.3 pF. Fix: the MIM sized from the
  measured ramp (0.82 pF, pre-compensated at tt); the lock came at code 32, fc 0.978 MHz. Open:
  the comparator's gate capacitance is a fifth of C_R and does not track the MIM over corners.
- **replica: plates floating during the compare.** In the planned hold phase (ota parted from
  C_R, then cmp_clk), the comparator's clock edge pulled both plates from 0.6 V to about 0.3 V
  (kickback through its W = 120 um input pair), and the decision was taken there. Fix: the
  comparator fires on the edge that ends the integration, with the ota still driving C_R, and the
  ota is parted one clock later (rtl/iselp_cal.sv, tests/logic/cal_tb.svh). The kickback still
  dips the common mode during the decision; a smaller pair or a preamplifier is for the corners.
- **replica: 6 uA in its tails while off.** The startup bench's total was 21.6 uA against about
  15. Cause: the replica's ota and cmfb share `bias` with the core, so with their own en low their
  tail units still conducted, into the power-down clamps. Fix: the replica's tails take `bias`
  through a switch that is open, and pulled to vdda, while the replica is off (14.8 uA).
- **main bench: no logic in a second analysis.** An .op after the calibration transient found
  d_cosim with 0 ports ("mismatched XSPICE/co-simulator input counts: 12/0"), which voids the run.
  Cause: Icarus's engine runs once per ngspice process. Fix: main runs two decks in two ngspice
  processes (meas/main_bench.py), the second with the logic's held-state model at the held code,
  and fails unless the DAC sees that code and the bias node and output offset match the first
  run's (the same circuit and mismatch draw). That check caught the next failure.
- **main bench: the response run had the analog off.** Run 2's operating point had `bias` at
  1.8 V: the fixture's rst_n and en sources take their DC value (0) at an operating point. Fix:
  their DC levels are fixture parameters that run 2 sets to vccd.
- **benches ran their transient twice.** ngspice in batch mode runs a deck's .tran card again
  after a control block that ran it, so each such run took twice as long, and with d_cosim the
  second pass failed. Fix: those control blocks end with quit.
- **startup bench: a false 99 us start.** The supply current drifted by 1% for 100 us and stepped
  at the PWL's breakpoint. Cause: trapezoidal integration's error in a source's current, as in
  the idac bench. Fix: method=gear in the benches that measure supply current (startup, wake):
  t_start_us 3.3 at tt.
- **measurement: f0 1% high.** meas/response.py took the phase relative to the sweep's first
  point (10 kHz), where a 1 MHz Butterworth is already 0.8 degrees behind. Fix: the phase is
  absolute (0 degrees at DC for a non-inverting low-pass); a test starts its sweep at 10 kHz.
- **noise figure 100 times too high.** The first main run printed 10.5 mVrms: ngspice's
  onoise_total and inoise_total were already rms here, and the deck took their square root as if
  they were powers. Fix: meas/noise.py integrates the input-referred density (108 uVrms at tt).
- **bench speed.** A 5 us slice of the main transient took 135 s with reltol = 1e-4, 76 s with the
  default; the default is used (the lock is decided on a 300 mV ramp, the response by .ac).
- **calibration: the comparator's decision near zero, in its place (open).** Traced search (main,
  tt, schematic): the ramp at code 33 ended +2.4 mV above zero and the comparator read it as
  crossed; 4% more C_R did not move the held code (32, fc 0.978 MHz), while the replica bench
  (one trial, no logic) predicts 0.992 MHz from the ramp. A scratch run of the replica bench with
  the comparator clocked as the logic clocks it read -2.5 mV as not crossed, and in both the
  plates' common mode fell to 0.36 V during the decision (kickback through the W = 120 um pair).
  Cause: the StrongARM's kickback and input phase on a node held only by C_R and the ota; its bench
  feeds it from stiff sources. Not fixed here: a smaller pair with offset cancellation, or a
  preamplifier, belongs to the corners issue; listed in signoff/pending.

Second build (integration of the corners issue's blocks, whole-circuit benches, schematic):

- **wake: the bias part was measured on the bias node's voltage** with a fixed 2 mV band (1% of a tail
  at gm/Id 5.5), which the new chain's other tail devices do not share. Fix: a probe tail unit on `bias`
  in the wake bench (its own supply, so its current stays out of the power figure); the first run showed
  the old wake's tails 172% above final as locked rose (WR-5).
- **whole circuit: "Timestep too small" 0.3 us after en** (wake and main, tt and ss_cold, the first
  symmetrical ota). Cause: at en the ota's pp/pn (the output sources' node) dips to -0.26 V as `bias`
  falls from vdda, coupled through the W = 16 cascode's gate, and the cascode well's junction diode
  (sky130_fd_pr__model__parasitic__diode_pd2nw, PB 0.535, FC 0.5) passes FC*PB, where its capacitance
  formula changes. Found by removing the diodes (a test only) and by tying the cascode's body to vdda
  (runs, but A0 57.7 dB at ff_hot). Fix: see the ota.
- **main: run 2's operating point at ss_cold was the bias chain's zero-current state** (bias = vdda) while
  run 1 had locked at code 53; .nodesets from run 1's end did not move it. Fix: see the bias chain.

Third build (the drawn core in every whole-circuit bench; runs named, extracted core unless said):

- **main and noise simulated the schematic core** (the CI run that failed: fc_tt 1.233 MHz, and noise
  contributors named by schematic device, xota1.xmnop0). Cause: the two command benches did not list
  iselp_core in their cells, so signoff's netlist for them held no extraction and the include of
  spice/iselp_core.spice gave the schematic core, which has no wiring since the core was re-centred on its
  extraction. Fix: iselp_core in both cell lists: fc 0.9995 / 0.9908 / 0.9956 MHz at tt / ss_cold / ff_hot
  (signoff sim signoff/iselp.toml main, one corner a run), the noise contributors now extraction devices.
- **cmfb: the output common mode lost under mismatch** (core bench, 8 seeds, tt: signoff sim
  signoff/iselp.toml core --samples 8). Seed 8: vout's common mode 0.497 V (103 mV low) with CMFB2's cmc
  at 0.016 V, read by rerunning that seed's deck with probes on both sides and on cmc; v1's common mode
  0.604 V. Over the 8 seeds Q spread 0.650 to 0.750 and H0 -0.14 to +0.69 dB. Cause: the output sources
  carry 1/3 of a tail unit (17%) above the mirrored pair current, and the mismatch of the W = 0.5 L = 0.5
  mirrors and the W = 0.5 L = 1 sinks can exceed it, so the sinks turn off and the loop has no control
  left. The same mismatch is an input-referred offset of tens of mV (about 140 nA of mirror and sink
  mismatch over 8.2 uS is 17 mV), a sizeable part of the DTMOS pairs' linear range, which lowers the
  off-centre pair's Gm (next item). The
  bench printed voutp alone as vout_cm_v, which hid the common mode; it now prints both nodes' common
  mode and cmc1_v, cmc2_v. Not fixed here: a larger surplus costs power (36 uW limit, 32.5 uW now) and
  noise; a larger mirror costs the 50 MHz pole (the ota section above). Open on signoff/pending with the
  row fc_mismatch.
- **ota: the input-referred offset collapses a filter under mismatch** (make record-mismatch, ss_cold
  seed 5: fc 0.295 MHz, f0 0.598 MHz, Q 0.413 at code 44; the search itself was right, every decision).
  Rerunning that seed's response deck with probes: both cmfb loops in control (cmc 0.59 V), but v1 sits
  90 mV apart (v1p - v1n) and vout 34 mV, so OTA2's pair A works 90 mV off its centre, where a DTMOS pair
  at -40 C has little Gm left. Cause: the ota's input-referred offset (mirrors and sinks of W = 0.5, over
  a Gm of a few uS) is of the order of the pairs' linear range, and the filter's DC loop leaves OTA2's
  whole offset on v1. Not fixed here: it needs matching in the mirrors that their 50 MHz pole does not
  allow at these currents (the ota section above); open with the row fc_mismatch.
- **replica: the cmfb loop short of 45 degrees while the search integrates** (a deck of the replica's
  loop at ff_hot, code 4, the plates held at the Vth taps through 100 Mohm: 44.0 deg). The stab bench had biased the
  replica with an ideal 1.54 uA sink at every corner and left the plates at rest, so it showed 47.4 deg.
  Rebuilt with the bias chain at codes 0 and 63 and the plates Vth apart (benches/stab.sp), before the
  fix: at code 0 the ramp's start gave 34.8 / 32.9 / 35.5 deg at tt / ss_cold / ff_hot and the ramp's end
  46.9 / 50.5 / 43.2; at code 63 the hold gave 44.3 / 47.2 / 42.3. Cause: the plates' copies of vout's
  fixed loads (224 fF a side) went to vssa, so the loop drove a common-mode load of about 0.3 pF while the
  ramp's +-Vth/2 left the cmfb's sense pairs little gain (at ss_cold 15 dB less loop gain than with the
  plates together): the crossover fell below the RZ-CZ zero. In hold the outputs, parted from the plates,
  carried only their junctions, and at the top codes the crossover reached the ota's higher poles. Fix
  (spice/iselp_replica.spice): the copies across the plates at the same differential total and MIM share,
  20 fF a side of the plates' own routing to vssa; the outputs shorted through a node with one MIM unit to
  vssa, parted from them while integrating. After: the replica's worst loop 51.7 deg (ss_cold, the ramp's
  start at code 0), the worst loop 49.4 deg (the core's v1 loop at code 0, ff_hot), stab bench, the three
  corners. The lock moved -0.3% (replica bench), so the copies carry 3 fF of trim; main's held code still
  fell by one at tt (19 to 18, fc 0.9995 to 0.987 MHz) and ff_hot (6 to 5, 0.9956 to 0.981 MHz), where
  the last decisions had been within 1 mV of zero: in place the lock sits 0.2 to 0.3% lower than before,
  a shift the replica bench does not show and that was not traced further (not the hold's MIM unit: main
  without it gave the same codes).
- **record-datasheet stopped before its plots** (after the replica's cmfb change). Cause: signoff sim
  judges every row at every corner it runs, and power, a row at tt alone, is 38.5 uW at ff_hot, so it
  exited non-zero and make went no further. Fix: the target goes on to docs/plots.py, which stops on a
  missing record.
- **stab bench: kit buffers on the replica's rst, pre and chop left ss_cold unsolved.** With the
  controls from buf_1 cells (as en and the code bits), the ramp's start at code 63 at ss_cold found its
  operating point only by a transient op, which the bench's post rejects, in four steps of Vth and in
  eight; tt and ff_hot gave every loop within 0.05 deg. The controls stay DC sources at the rails.
- **stab bench: two ways of holding the plates gave false margins** (ff_hot, the ramp's start, code 0).
  Through 100 Mohm to the taps the plates sat at half of Vth, since the ota's own output resistance is of
  that order. Held to the taps by DC-only paths, each plate's common mode was fixed against the loop's own,
  and the margin read 38.9 or 53.3 deg by whether the hold went to the ladder's nodes or to sources 2 mV
  apart in common mode. Fix: one floating DC-only hold across the plates (1 MH and a source of Vth), which takes the
  ramp's current and leaves the common mode to the loop.

## layout (the drawn core)

- **tap contacts too close** (first DRC, 44 of licon.2): guard rings of devices of unequal height abutted,
  so their contact rows overlapped out of step. Fix: rings shared only between devices of one well and one
  height, others 0.6 um apart.
- **via2 too close** (via2.2, m2.2): a dummy's gate and source/drain stubs 0.395 um apart on one track each
  had a via2. Fix: an m2 bridge to a same-net neighbour within 0.85 um.
- **m3 under its minimum area** (m3.6) where spines landed on the lanes. Fix: 0.33 x 0.76 um pads.
- **LVS: OTA2's B-pair halves open** (63 nets against 61): in OTA2 inb_n and out_p are both voutp, and the
  port spines were keyed by the core's net. Fix: spines keyed by the block's own port.
- **v1 to vout coupling of 33-49 fF** (first extraction): the MIM channels' track order put v1p beside
  voutp. Fix: v1p v1n vssa voutp vssa voutn, mirrored from channel to channel (about 13 fF; v1p and v1n
  86 / 86 fF to vssa).
- **extracted Q 0.748 at tt against 0.700 on the schematic** (a q deck on the extraction). Cause: wiring
  ten times the estimated loads (v1p/v1n 327/344 fF, voutp/voutn 262/285 fF), more of it on C2 than on
  C1, and a lower mirror pole (dp/dn 42/48 fF). Fix, partial: pairs right above the mirrors (dp/dn 31/39
  fF), quiet lanes, a vssa shield between voutp and voutn: Q 0.739; the rest by re-centring C1/C2 on the
  extraction (see the ota and core).

## model (the real-number model and its bench)

- **the model locked at code 27 where the transistors lock at 19** (model bench at tt, its first
  run). Cause: the replica's integration ends on C_R alone in the model, while in the circuit the
  ota's own output nodes sit behind the switches, shorted together while rep_rst: charge is
  shared as the integration starts and again at the chop, where the ota side is turned round.
  Fix: the replica's plates measured twice (integrating, and held with the ota's side parted) and
  both charge shares in the model (C_R and C_RH): lock at code 20 to 21 at tt.
- **a first hold measurement read zero capacitance**: ngspice's `reset` after `alterparam` drops
  an earlier `alter` of a source's AC magnitude. Fix: the alter repeated after each reset in
  benches/model/blocks.sp.
- **the model's Q 1.4% low with the ota's pole taken where its phase is -45 degrees** (61.5 MHz at
  tt, where the phase at 1 MHz gives an equivalent pole of 79 MHz): the mirror's pole-zero pairs.
  The pole is now the one that gives the ota's excess phase at 1 MHz; the model's cutoff is still
  about 2% below the drawn core's (docs/datasheet.md), with the same gap from the ota's measured
  complex Gm. Cause, found after the CI run (hand runs of the drawn core with one node held,
  docs/datasheet.md): the drawn ota's excess phase at 1 MHz is that of a 46 MHz pole, the schematic
  ota's that of 79 MHz (the extraction's wiring on the mirror nodes), which raises the core's Q and
  lowers vout's apparent capacitance (0.774 pF against the model's 0.821); Gm and C1 agree within 1%.
  Not mended yet: the ota's block simulation needs the extraction's inner-node wiring.
- **model_match 0.3% at ff_hot but 2.7% at tt, and 3.66% at tt, 85 C** (model bench; record-model-cal):
  the DAC law Gm = gm_unit * (n0 + code) was fitted by a straight line, which leaves 5% at ff, 85 C,
  where the pairs leave weak inversion at the top codes (Gm 10.2 uS at code 63 against 11.4 at tt);
  the ff_hot match was an error that cancelled another. Fix: a quadratic term in the law
  (dac_curv), residual 0.4% at ff_hot: model_match 2.1 / 2.0 / 1.7% at the three corners and 1.7 to
  2.15% over -40..85 C, and the model's held-code drift at ff now the transistors' (-4.2 / +4.3%
  against -4.6 / +4.9%).
- **the bias's time constant read 30% short**: a 1% band of the final value is a 4% band of a step
  of a quarter of it. Fix: the band is a share of the step (meas/model_fit.settling_tau, with a test
  of a small step).
- **the block simulations took 3.5 minutes**: a DC sweep of the ota ran through the bias chain's
  transient circuit and its drawn core in the same deck. Fix: the transient in its own deck
  (benches/model/bias_tran.sp): 1.5 to 2 minutes a corner.
- **the rtl bench's offset case failed on the DAC with the new span** (`python3 -m meas.rtl` on
  the typical corner's set copied from the CI run of commit 81b5d4c: 2 failures). At +1 mV the
  reference's ramp at code 21 was -0.9983 mV, 1.7 uV from the lock condition's edge, and the
  search held 20. Cause: the reference reaches each code from below by one step, the search from
  above or below by up to 32, and the bias residue of the step (exp(-2.5 us / tau_bias), tau_bias
  0.34 us) moves the ramp by more than that. Fix: the bench accepts the neighbour code inside a
  tie band of 33 * exp(-2.5 us / tau_bias) of a code's step (0.02 here), stops when the band
  passes 0.1, and tests/test_rtl.py checks that a neighbour outside the band fails.
- **Icarus 13 (met while writing the benches)**: a `case` on a string compares widths and fails at
  run time (the parameter reader uses if/else), and `$isunknown` of a concatenation returns 1 for
  known bits (the rtl benches use a reduction XOR against 1'bx).

## model records

- **record-model-thd's first try ran nothing** (every corner "Unable to open input file"). Cause:
  meas/model_records.py named the compiled harness relative to the record's folder and started vvp
  in that folder. Fix: the record's folders are made absolute before any run.
