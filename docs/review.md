# ISELP review table

One line for each finding of the plan's design review (ISELP design review of the plan, DR-1 to
DR-13), for each case of its second review (SR-1, SR-2) and for each finding of the review of the
whole circuit at typical (WR-1 to WR-7): the bench, row or recorded run that covers it, and its
status. Figures are from the CI run named in the README's results table unless a recorded run
(docs/records.md) is named; the core and every whole-circuit bench are on the drawn core's
extraction, the blocks' own benches on the schematic.

## Design review of the plan

| finding | what it asks | covered by | status |
|---|---|---|---|
| DR-1 excess phase moves the cutoff | ota prints fp and excess phase at 1 MHz; main prints f0 and Q beside fc; a core .ac at a fixed code against the replica's lock | benches ota, core, main, replica; rows ota_fp, replica_lock | fp at least 58.3 MHz over the three corners (55.3 at the crossing ff_rc_high); main prints f0 and Q beside fc (f0 0.989 MHz, Q 0.707 at tt); the replica's lock against the core's .ac at the same code within 1% at the three corners (1.0017 to 1.0061 MHz); at the crossings ff_rc_high and ss_rc_low 0.957 and 1.052 MHz (make record-crossings), where the whole circuit locks at 0.962 and 1.002 MHz (make record-crossings-main): open on signoff/pending |
| DR-2 unequal node loads skew Q | core .ac at a fixed code prints Q = 0.707 +- 1%, on the extracted core | bench core; row core_q | Q 0.7073 / 0.7001 / 0.7140 at tt / ss_cold / ff_hot on the extracted core: met, with little margin at the corners; 0.694 and 0.720 at the crossings ff_rc_high and ss_rc_low (make record-crossings): open on signoff/pending |
| DR-3 mirror noise | ota .noise with a per-device list; noise bench at tt, target <= 150 uVrms | benches ota, noise | 137 uVrms input-referred at tt (noise, extracted core), within the 150 uVrms target; the ota bench lists each device group's share |
| DR-4 logic clock power | clock gated at its root (dlclkp) when locked or off; the logic test counts gated clock edges while locked (0 expected); the flow's locked_power_uw | tests/test_logic.py (gate); rtl bench (gated_edges); flow bench, rows logic_power and the goal ip_power_uw | root clock gate in the RTL; the logic tests and the rtl bench around the model count 0 gated clock edges while locked and while off; the routed logic locked draws 0.41 uW (the clock gate's clock pin; flow run in docs/datasheet.md), ip_power_uw 33.6 uW: met |
| DR-5 replica-to-filter Gm mismatch | ota over >= 30 seeds prints sigma of Gm(replica)/Gm(filter) (recorded make target); fc_mismatch from the first landing | row fc_mismatch (main, 8 samples at tt); make record-dr5 (30 seeds) | Gm of one ota against another: sigma 5.0% over 30 seeds (make record-dr5); fc_mismatch: 0.652 to 1.036 MHz over 8 seeds at tt, 6 outside: open on signoff/pending after three recorded attempts (docs/records.md) |
| DR-6 DAC range | idac + ota at codes 0 and 63 prints the Gm span and the spare LSB at each end; main prints code and range_err | benches idac, main; rows range, idac_dnl | DAC span 3.11 / 2.92 / 3.22 (idac bench, make record-crossings); held codes 19 / 34 / 10 at tt / ss_cold / ff_hot, range_err 0 and the spare printed (main); under mismatch and over the allowed range: WR-3 below |
| DR-7 bias node capacitance and step times | startup bench with the real idac and every tail; wake splits t_wake into bias and filter parts; main with the settle window doubled returns the same code | benches startup, wake, idac; rows bias_startup, idac_gate; make record-settle | start-up at most 4.78 us; the idac's common gate at most 3.39 pF; main with the settle window doubled: the same code at tt, ss_cold and ff_hot (19, 39, 6) (make record-settle, on the replica before its cmfb change and the DAC before its span changed; docs/records.md) |
| DR-8 ladder and comparator offset | a deck stopped after precharge shows < 0.1% error; comparator offset over seeds | benches ladder, replica, comparator; rows ladder_ratio, replica_precharge, cmp_offset | r = 17.286 (121/7) at every corner; precharge error within 0.01%; the comparator's residual offset in place, sigma 0.27 mV over 8 seeds (30 seeds: 0.73 mV, make record-dr5, on the replica before its cmfb change); the rtl bench around the model with the comparator's offset at +1 and -1 mV (the row cmp_offset's sigma limit, both signs) holds the code within 1 of the zero-offset lock (rtl bench at the tt parameters: code 20 at 0, +1 and -1 mV, each the model's lock condition at its offset or, at +1 mV, its neighbour inside the bench's tie band): met. The plan's +-5 mV case belongs to the two-search option, which the design does not use (one search, auto-zeroed comparator) |
| DR-9 held code and the wake bench | wake starts from the state a long power-down leaves (every bias and CM node clamped to a rail); held-code drift recorded over temperature (make target) | bench wake; make record-drift | wake's power-down leaves `bias` at vdda and both outputs at 0 V; warm wake at most 2.12 us; the held code's drift: a code held from one end of -40..85 C to the other keeps fc within 4.7% (0.953 to 1.045 MHz, ff) (make record-drift, on the DAC before its span changed) |
| DR-10 DTMOS source-well junction | ota prints VSG and source-well current at every corner and at ss/85 C/1.62 V | bench ota; rows ota_vsg_hot, ota_junction_hot | VSG at most 0.240 V and the source-well current at most 0.026% of Id at 85 C at each corner's process and supply (ss, 85 C, 1.62 V the worst) |
| DR-11 finite gain and ramp delay | ota prints A0; the model predicts the lock error and the replica bench confirms it | bench ota; row ota_a0; bench model (rows model_trimmed, model_match) | A0 at least 61.3 dB at the three corners; 58.7 dB at the crossing ff_hot_lv (make record-crossings): open on signoff/pending. The model carries A0, the ota's excess pole and the charge shared at the replica's switches, all from block simulations: its own lock lands -1.7 / +0.2 / -1.0% from 1 MHz (CI), where the replica bench's transistor lock gives 1.0048 / 1.0061 / 1.0017 MHz; the two agree within 2.1% (tt), not within the 1% that would confirm the model's lock error in detail |
| DR-12 mismatch only at typical | recorded make target with mismatch samples at ss_cold and ff_hot | make record-mismatch | main over 8 seeds: ss_cold 0.624 to 1.055 MHz, ff_hot 0.681 to 1.044 MHz, 7 and 6 of 8 outside 5%; every search right, range_err = 0 (docs/records.md): open with the row fc_mismatch |
| DR-13 response after the transient | main prints the code it measured the response at beside the held code, and fails the run when they differ | bench main | main runs the response in a second ngspice run at the held code and fails unless the DAC sees that code and the bias node and output offset match the calibration run's |

## Second review of the plan

| case | what it found | covered by | status |
|---|---|---|---|
| SR-1 interrupted recalibration leaves a trial code valid | the held code and its valid flag live apart from the SAR's trial register; a search cut short leaves the last completed code (or none) | row logic_abort (bench logic: tb_abort, en dropped at every clock of a cal search); tests/test_logic.py | held; fixed: a search cut short leaves the held code as it was (tests pass at every clock of a search) |
| SR-2 gated logic misses a power-down | en = 0 clears locked and the mode state asynchronously, never the held code | row logic_en_pulse (bench logic: tb_pulse, 40 ns en pulses; tb_warm, clk stopped in power-down); tests/test_logic.py | held; fixed: en = 0 clears locked and the mode state asynchronously (tests: a 40 ns pulse on en between clock edges, clk stopped in power-down) |

## Review of the whole circuit at typical

| finding | what it asks | covered by | status |
|---|---|---|---|
| WR-1 the comparator on C_R decides wrongly | a stage between the plates and the StrongARM that keeps the kickback off the plates and moves C_R by less than 0.3%; offset cancelled; cmp_offset measured in place; a traced search at each corner | comparator (auto-zeroed two-stage preamplifier, 1.6 fF a side on the plates, 0.16% of C_R); rows cmp_offset (comparator bench on the replica), cmp_in_place (main: wrong decisions on plates >= 1 mV); make record-trace | fixed: residual offset sigma 0.27 mV over 8 seeds; no wrong decision at the three corners, the smallest right margin 2.37 mV (main, CI) |
| WR-2 C_R from another MIM unit | C_R from the filter's unit, the trim in r, N or the unit count | iselp_replica (12 units of 5.245 um), ladder (r = 121/7); row replica_lock | fixed at the three corners (1.0017 to 1.0061 MHz); the rc crossings miss (DR-1 above) |
| WR-3 the DAC's range | range for the corners and 3 sigma of bias mismatch with 4 LSB spare at each end; range budget in Gm; quantization within +-1% | docs/blocks.md (range budget); rows range, idac_dnl; make record-mismatch, make record-wr6 | span 2.92 to 3.22 (idac bench), for the passives' corners against the transistors'; range_err = 0 at every run, with 4 spare LSB or more: codes 19 / 34 / 10 (CI), 8 to 34 over WR-6's points, 6 to 39 under mismatch (make record-wr6, make record-mismatch), 4 and 52 at the rc crossings (make record-crossings-main). Quantization: one LSB is up to 2.4% of fc at the low end, so half an LSB exceeds 1%: open on signoff/pending (range_lsb) |
| WR-4 topology | the specification's symmetrical current-mirror OTA (fp >= 50 MHz, A0 >= 60 dB) and a 6-bit binary DAC in strong inversion | ota and idac rebuilt; rows ota_fp, ota_a0, ota_pair_match, idac_gmid | fixed: fp and A0 as DR-1 and DR-11; units' gm/Id at most 8.04 /V (ss_cold) |
| WR-5 a warm wake raises locked early | end or limit the boost; locked once the bias is within 1%; an own row at <= 5 us | boost 2 us on a buffered DAC master, locked 4.9 us after en; rows wake_ready, wake_lock_bias | fixed: ready at most 4.91 us, the bias within 0.52% as locked rises |
| WR-6 three points of the allowed range | main at {ss, ff} x {1.62, 1.98 V} x {-40, 85 C}; range_err = 0 and fc within 5% | make record-wr6 | all eight end with range_err = 0, codes 8 to 34 and fc 0.975 to 0.998 MHz (docs/records.md) |
| WR-7 the mismatch spread broken down | per sample, the replica's Gm/C_R against the filter's Gm/C, the comparator's decision error in place, the code step | make record-dr5 (30 seeds: replica, comparator, ota, core) with fc_mismatch's 8 main samples | ota copies sigma 5.0% over 30 seeds; the replica's lock against the core at one code 0.719 to 1.059 MHz (sigma 7.5%); the core alone f0 sigma 4.5%, Q sigma 0.028; the comparator in place sigma 0.73 mV, about a tenth of a code; the otas' mirror and sink mismatch is the spread (docs/records.md): open with fc_mismatch (docs/records.md) |

## Later findings

| finding | what it asks | covered by | status |
|---|---|---|---|
| replica cmfb loop 44 deg while integrating (ff_hot, code 4) | 45 deg in every search state | stab bench: codes 0 and 63; ramp start, end, hold | fixed: worst loop 48.3 deg (ff_hot, the core's v1 loop at code 0), the replica's 49.7 deg (ff_hot, its hold at code 63) (CI) |
| logic outputs unknown after rst_n with en low from power-up (Icarus) | a reset clears every output whatever en is | tests/logic/tb_reset_off.sv, in logic_reset | fixed: clears set in always_comb; 0 unknown outputs (80 on the old RTL, meas.rtl by hand) |
| DAC range where passives run against transistors (main: codes 0, 63, range_err) | search inside the range, fc within 5% | make record-crossings-main; rows fc, range, rec_crossing_code | fixed: codes 4, 52; fc 1.002, 0.962 MHz; LSB up to 2.4% of fc |
