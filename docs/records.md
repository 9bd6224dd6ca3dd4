# ISELP recorded runs

The long runs that the design reviews ask for (ISELP design review of the plan, DR-5, DR-7, DR-9,
DR-12; review of the whole circuit at typical, WR-1, WR-6, WR-7) and the crossings of the allowed
range, run outside CI with `make record-...` (records/records.mk, configuration
records/records.toml, which adds the crossing corners to signoff/iselp.toml). Each section names
the command that made its figures, run on this design (from the commit that makes main simulate the drawn core to the one that adds
this page no circuit changed; the benches gained probes and settings only), and
says which netlist each figure comes from: "extracted" is the drawn core's extraction (every
bench that holds iselp_core), "schematic" the cells' netlists. Misses are kept here and on
signoff/pending. Only the last section's figures come from the model (model/iselp_model.sv);
every other figure is from the transistors.

Two changes came after most of these runs. First the replica: its copies of vout's fixed loads
now lie across the plates and its outputs are shorted through a node with a MIM unit, for the
margin of its cmfb loop (docs/failures.md). Then the DAC's span and the cmfb's zero: N0 = 24 with a
master of 9 units in place of 44 and 13, and RZ of sixteen strips in place of fourteen, so that the
search stays inside the DAC's range where the passives run against the transistors
(docs/failures.md). The crossings (both targets), the mismatch runs at ss_cold and ff_hot and
WR-6 were run on the design as it is now, and the figures marked CI come from the CI run in the
README; every other figure comes from a design before: the WR-1 trace and the settle, drift and
DR-5 runs from commit 1a5eebb (main held codes 19 and 6 at tt and ff_hot), the fc_mismatch attempts
from the designs that each names, and the model's records from the DAC before its span changed.

## Calibration at the three corners, traced (WR-1)

`signoff sim signoff/iselp.toml main --corner C --samples 0 -j 1` for C = tt, ss_cold, ff_hot
(the runs of `make record-trace`, with the sign-off configuration; extracted core, logic in
d_cosim). Every decision of the six-trial search, with the replica's plates at the comparator's
clock edge:

| corner | code | fc (MHz) | f0 (MHz), Q | plates at the six decisions (mV), comparator's answer | wrong | smallest right margin |
|---|---|---|---|---|---|---|
| tt | 19 | 0.9995 | 1.000, 0.7069 | -49.2 (0), +11.3 (1), -19.5 (0), -4.2 (0), +3.5 (1), -0.4 (1, within 1 mV) | 0 | 3.5 mV |
| ss_cold | 39 | 0.9908 | 1.003, 0.6993 | +22.2 (1), -24.5 (0), -1.2 (0), +10.6 (1), +4.7 (1), +1.8 (1) | 0 | 1.2 mV |
| ff_hot | 6 | 0.9956 | 0.987, 0.7133 | -98.9 (0), -41.8 (0), -8.2 (0), +9.6 (1), +0.7 (1, within 1 mV), -3.8 (0) | 0 | 3.8 mV |

Every decision on plates 1 mV or more from zero is right at the three corners; fc is within 1%
of 1 MHz at each (fc_2pct, the stretch row, is met there).

## Crossings of the allowed range

`make record-crossings`: the shortest bench of each block at ss_cold and at three crossings,
ff_hot_lv (ff, 1.62 V, 85 C), ff_rc_high (ff, 1.98 V, 85 C, resistors and capacitors high) and
ss_rc_low (ss, 1.62 V, -40 C, both low). Blocks on the schematic; the core bench on the
extracted core; the replica bench's core at the same code extracted.

| row | limit | ss_cold | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| ota_fp (MHz) | >= 50 | 62.7 | 58.3 | 55.3 | 66.5 |
| ota_a0 (dB) | >= 60 | 64.5 | **58.7** | 60.9 | 64.4 |
| ota_vsg_hot at 85 C (V) | <= 0.40 | 0.240 | 0.102 | 0.103 | 0.240 |
| ota_junction_hot at 85 C (% of Id) | <= 1 | 0.026 | 0.001 | 0.001 | 0.025 |
| cmfb_stability (deg) | >= 45 | 50.6 | 48.4 | 51.4 | 46.3 |
| bias_startup (us) | <= 5 | 4.78 | 2.00 | 2.17 | 3.39 |
| idac_gmid (1/V) | <= 10 | 8.04 | 5.02 | 5.77 | 6.97 |
| idac_gate (pF) | <= 5 | 3.39 | 3.32 | 3.31 | 3.40 |
| idac_dnl (LSB) | +-0.5 | 0.017 | 0.006 | 0.003 | 0.021 |
| ladder_ratio | 17.19..17.39 | 17.286 | 17.286 | 17.286 | 17.286 |
| replica_precharge (%) | +-0.1 | 0.0025 | -0.0094 | 0.0008 | 0.0025 |
| replica_lock (MHz) | 0.99..1.01 | 1.0061 | 1.0013 | **0.957** | **1.052** |
| core_q | 0.700..0.714 | 0.7001 | 0.7138 | **0.6940** | **0.7201** |

Misses (on signoff/pending): where the capacitors' corner runs against the transistors', the
MIM moves and the extracted wiring (a quarter of C2's total) does not, so Q leaves its 1% and
the replica's lock moves by -4.3% / +5.2% against the core (C_R is MIM with estimated copies of
the wiring, the core's wiring is extracted). ota_a0 is 58.7 dB at ff, 1.62 V, 85 C: the cascodes'
headroom at the low supply.

`make record-crossings-main`: main, a cold start with the logic in d_cosim and then the response
at the held code, at the two crossings where the passives run against the transistors (extracted
core), with the row rec_crossing_code (records/records.toml) beside the sign-off's fc and range.

| corner | code, spare LSB | range_err | fc (MHz) | f0 (MHz), Q | plates at the six decisions (mV), answer |
|---|---|---|---|---|---|
| ss_rc_low | 4, 4 | 0 | 1.0020 | 0.989, 0.716 | -196.3 (0), -83.1 (0), -24.4 (0), +5.6 (1), -9.4 (0), -1.9 (0) |
| ff_rc_high | 52, 11 | 0 | 0.9618 | 0.980, 0.695 | +47.9 (1), +7.7 (1), -4.7 (0), +0.8 (1, within 1 mV), -2.1 (0), -0.7 (0, within 1 mV) |

The DAC before its span changed (N0 = 44, a master of 13 units) held code 0 at ss_rc_low and 63
at ff_rc_high, each with range_err (fc 1.061 and 0.953 MHz; docs/failures.md). The calibration's
error there is +0.2% at ss_rc_low and -3.8% at ff_rc_high; the replica bench's +5.2% at ss_rc_low
is its fixed bias's, far from that lock, and not the calibration's. fc_2pct, the stretch row, is
missed at ff_rc_high.

## Mismatch at typical, broken down (DR-5, WR-7)

`make record-dr5`: 30 mismatch seeds at tt of the replica, comparator and ota benches, with its
core bench run by a second call with the same arguments (`signoff sim records/records.toml core
--corner tt --samples 30`, added to the target since). Each bench draws its own mismatch: the
same seed number in two benches is two draws, so the parts below are spreads, not one chip's
budget; within the replica bench, the lock and the core's response share one draw.

| part | bench (netlist) | 30 seeds at tt |
|---|---|---|
| Gm of one ota against another on one bias (gm_ratio_pct) | ota (schematic) | sigma 5.0%, -11.6 to +11.6%; the ota's two pairs against each other sigma 1.05% |
| the replica's lock against the core's cutoff at the same code (fc_pred_mhz: the cutoff that calibration gives) | replica (core extracted) | 0.719 to 1.059 MHz, sigma 7.5% about a mean of 0.937 (nominal 1.004); 18 of 30 outside 0.95..1.05 |
| the core alone at the mid code | core (extracted) | f0 sigma 4.5% (0.915 to 1.096 MHz, nominal 1.067); Q sigma 0.028 (0.650 to 0.757, mean 0.699); H0 sigma 0.31 dB, mean +0.23 dB |
| the core's common modes | core (extracted) | vout 0.497 to 0.606 V; in 3 of 30 seeds a cmfb's control node is below 0.05 V (its sinks off), vout's common mode 0.50-0.53 V in two of them |
| the comparator's residual offset in place | comparator (schematic, on the replica) | sigma 0.73 mV, mean -0.14 mV; seed 23 at -3.18 mV, the others within +-0.86 mV |
| main: the held code and fc per seed | main (extracted core) | the sign-off's fc_mismatch row, 8 seeds (README's results table) |

The comparator's residual offset (sigma 0.73 mV) is about a tenth of a code: one code moves the
ramp's end by 2 to 3% of its 300 mV. The code step is 2 to 3% of Gm. The spread comes from the
otas. The offset of each ota's mirrors and sinks is of the order of the DTMOS pairs'
linear range, so it lowers the Gm of whichever pair works off centre (docs/failures.md), unequally
in the replica and the filter, and it drags the mean down (0.937 MHz against 1.004).

## Mismatch at the slow and fast corners (DR-12)

`make record-mismatch`: main, 8 seeds at ss_cold and at ff_hot (extracted core).

| corner | held codes | fc (MHz) | Q | search |
|---|---|---|---|---|
| ss_cold | 25 to 39 | 0.624 to 1.055; 7 of 8 outside 0.95..1.05 | 0.587 to 0.760 | no wrong decision; smallest right margin 1.14 mV |
| ff_hot | 6 to 13 | 0.681 to 1.044; 6 of 8 outside 0.95..1.05 | 0.615 to 0.763 | no wrong decision; smallest right margin 1.18 mV |

The range holds with WR-3's 4 spare LSB in every seed (range_err = 0; codes 6 to 39). Seed 8 is the
worst at both corners (0.624 and 0.681 MHz, Q 0.587 and 0.615): its search was right, and the spread
is the otas' (section fc_mismatch). On the DAC before its span changed the same target gave codes 33
to 55 and 3 to 15, fc 0.295 to 1.039 and 0.481 to 1.046 MHz, 7 and 7 of 8 outside; the DAC's unit
count changed, so a seed's draw is not the same device's draw as before.

## The search with its settle window doubled (DR-7)

`make record-settle`: main with the logic's settle window at 4 us (build/iselp_cal_cosim_settle2x.vvp)
and run 1 ending at 40 us (extracted core).

| corner | code (2 us window) | code (4 us window) | fc (MHz), 4 us window |
|---|---|---|---|
| tt | 19 | 19 | 0.9995 |
| ss_cold | 39 | 39 | 0.9908 |
| ff_hot | 6 | 6 | 0.9956 |

The same code with the window doubled: the 2 us window is long enough. The first try of this
target failed: run 1 ended at 28 us, before the slower search's lock (37.5 us), so its
measurements found no locked edge; main's run 1 end is now a setting (ISELP_CAL_END_US).

## The held code's drift over temperature (DR-9)

`make record-drift`: main locked at one end of the temperature range and its response taken at
the other (run 2 at ISELP_RESP_TEMP), at each corner's process and supply (extracted core), on the
DAC before its span changed.

| corner's process and supply | locked at -40 C: code, fc at -40 C | its fc at 85 C | locked at 85 C: code, fc at 85 C | its fc at -40 C |
|---|---|---|---|---|
| tt, 1.8 V | 20, not run | 0.977 | 21, not run | 1.012 |
| ss, 1.62 V | 39, 0.991 | 0.987 | 39, 0.987 | 0.991 |
| ff, 1.98 V | 3, 0.999 | 0.953 | 6, 0.996 | 1.045 |

With the present DAC a code held from one end of the range to the other can leave fc outside the
5% of the row fc: a change of temperature of more than about half the range calls for cal, and a
smaller one where 2% matters (datasheet, Cutoff drift and when to call cal).

## The allowed range's corners (WR-6)

`make record-wr6`: main at {ss, ff} x {1.62, 1.98 V} x {-40, 85 C} (extracted core).

| process, supply | -40 C: code, fc (MHz) | 85 C: code, fc (MHz) |
|---|---|---|
| ss, 1.62 V | 34, 0.998 | 33, 0.980 |
| ss, 1.98 V | 32, 0.994 | 32, 0.975 |
| ff, 1.62 V | 9, 0.991 | 10, 0.977 |
| ff, 1.98 V | 8, 0.987 | 10, 0.983 |

Every run ends with range_err = 0, codes 8 to 34 (WR-3's 4 spare LSB held), and fc within 2.6% of
1 MHz. On the DAC before its span changed, ff at 1.98 V and -40 C held code 3, and fc was within
1.6%.

## fc_mismatch: three recorded attempts (unmet)

The row fc_mismatch (8 seeds at tt, fc within 5%) is unmet after three attempts; it stays on
signoff/pending with its best figure.

1. The first whole circuit, a folded-cascode ota with undegenerated DTMOS pairs (the CI run of
   the first whole circuit, schematic): 0.875 to 1.018 MHz, 3 of 8 outside, sigma 5.3%. Its
   topology departed from the specification's and was rebuilt (WR-4).
2. The specification's symmetrical current-mirror ota, mirror sizes swept (ota bench,
   gm_ratio_pct, 8 seeds, tt, schematic; docs/failures.md, the ota section): W = 1 L = 0.5 to
   six W = 1 L = 1 mirrors all gave sigma 6.5-8% with fp 42-58 MHz; a W = 40 L = 10 mirror gave
   1.0-1.6% with fp far below 50 MHz.
3. The design as it stands (degenerated W = 0.5 L = 0.5 mirrors, integrating cmfb, drawn core):
   ota copies sigma 5.0% over 30 seeds; replica lock against the core 0.719 to 1.059 MHz over 30
   seeds; main 0.624 to 1.055 MHz at ss_cold (this page); the sign-off's 8 seeds at tt in the
   README's results table.

Analysis. The Gm of an ota copy follows the ratio of its NMOS mirrors. With the mirror's pole held
at wp (the specification's 50 MHz, with margin for the slow corner) the mirror's gate area is
fixed by wp, the current and the pairs' drain capacitance C_par, and its current mismatch is about
4*wp*Avt*sqrt(c_gate*C_par)/I: about 6% at the 1.5 uA a branch that the power limit allows. The
same mismatch, divided by the pair's Gm, is an input-referred offset of tens of mV, the order of
a DTMOS pair's linear range, which lowers the Gm of an off-centre pair further (the mean of the
replica's lock falls to 0.937 MHz). Calibration trims the replica's Gm, not the filter's, so
neither term is taken out. Within the specification's topology, current and pole, 8 of 8 seeds
within 5% needs a sigma near 2%; what is left to try is listed on signoff/pending.

## Records from the model

The runs that the specification gives to the model because they are too long for CI (full
linearity, long spectra, calibration): `make record-model-thd`, `record-model-cal` and
`record-model-spectrum` (records/model.mk; meas/model_records.py runs
benches/model/iselp_model_rec.sv, the real-number model with its logic, in Icarus, two runs at a
time). Every figure in this section comes from the model (model/iselp_model.sv), each run
calibrating itself from reset and holding its code; the corners' parameter sets are
tests/cases/model/iselp_{tt,ss_cold,ff_hot}.params (the model bench's fits at each corner's own
temperature, with the DAC law's quadratic term). The figures come from each target's last run,
on the sets of the DAC before its span changed (N0 about 60 units of the model's law at tt); the
sets now committed are those of the CI run in the README (N0 34 at tt), on which these targets
have not been run. Those runs wrote build/records/model_{thd,cal,spectrum}/summary.md (and
build/records/model_temp/); each passed, with no miss. Earlier runs: the first try
of record-model-thd failed (the harness's compiled file was named relative to the run folder,
which vvp does not start from; the folders are now absolute), and a run of record-model-cal with
the DAC law still linear in the code missed model_match at tt, 85 C (3.66%; docs/failures.md).

### THD against the input (model)

`make record-model-thd`: a 100 kHz differential tone, 20 to 600 mVpp in 16 steps and 60 mVpp,
THD of the differential output (harmonics 2 to 10 over two periods, as the thd bench).

| corner's set | held code | VL (mV) | THD at 60 mVpp (%) | HD3 (dBc) | extracted core / whole circuit (%, CI) | input at 1% THD (mVpp) |
|---|---|---|---|---|---|---|
| tt | 20 | 97.1 | 0.367 | -48.7 | 0.392 / 0.400 | 97.0 |
| ss_cold | 43 | 81.7 | 0.513 | -45.8 | 0.521 / 0.528 | 82.4 |
| ff_hot | 6 | 115.3 | 0.262 | -51.6 | 0.313 / 0.322 | 114.3 |

| input (mVpp) | 20 | 31.5 | 49.5 | 60 | 78.0 | 97.8 | 122.7 | 193.1 | 303.9 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|
| THD tt (%) | 0.040 | 0.099 | 0.248 | 0.367 | 0.631 | 1.02 | 1.67 | 4.76 | 13.4 | 28.6 |
| THD ss_cold (%) | 0.055 | 0.138 | 0.346 | 0.513 | 0.887 | 1.45 | 2.40 | 7.04 | 17.8 | 30.3 |
| THD ff_hot (%) | 0.029 | 0.071 | 0.178 | 0.262 | 0.448 | 0.718 | 1.16 | 3.21 | 9.45 | 26.1 |

The model's only nonlinearity is each pair's tanh law with its linear range VL. Its THD is HD3
alone (HD5 34 to 40 dB below it, the even harmonics at the arithmetic's floor) and grows as the
square of the input up to about 1%, which it reaches at an input in mVpp within 1% of VL in mV at
each corner. At 60 mVpp the model gives 6%, 2% and 16% less than the extracted core at tt,
ss_cold and ff_hot: the pairs' law accounts for most of the core's distortion there, the least at
ff_hot. The rest is in what the model leaves out: the pairs' departure from tanh beyond the fit
of VL, nonlinear capacitance on v1 and vout, an output conductance that moves with the swing, and
the mirrors and CMFBs. These runs do not separate those terms.

### Spectrum (model)

`make record-model-spectrum`: 60 mVpp differential at 99.945 kHz, 2^16 samples 20 ns apart (50
MHz; 131 periods, coherent, no window), after calibration.

| corner's set | held code | HD3 (dBc) | HD5 | HD7 | HD9 | HD2, HD4 | SFDR (dB), at | THD (%) | median bin (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | -48.7 | -85.4 | -117.2 | -147.4 | -250, -258 | 48.7, 300 kHz (HD3) | 0.367 | -287 |
| ss_cold | 43 | -45.8 | -79.6 | -108.6 | -136.0 | -250, -257 | 45.8, 300 kHz (HD3) | 0.512 | -287 |
| ff_hot | 6 | -51.6 | -91.2 | -125.8 | -158.9 | -250, -258 | 51.6, 300 kHz (HD3) | 0.262 | -287 |

SFDR is HD3 at every corner. The model has no noise and no asymmetry, so the even harmonics and
the floor are the arithmetic's (double precision, samples printed to 13 digits). This spectrum
says nothing about noise (the noise row, 135 uVrms at tt, is on transistors) or about the even
harmonics that mismatch gives a real part.

### Calibration over temperature (model)

`make record-model-cal`, part 1: `signoff sim signoff/iselp.toml model --corner tt,ss_cold,ff_hot
--at temp=-40,27,85 --samples 0 -j 2` (9 model-bench runs). Then, at each corner's process and
supply, the model locks with one temperature's set, holds the code and is read with each
temperature's set (benches/model/iselp_model_tb.sv, +mode=code). fc is in MHz at -40 / 27 / 85 C;
the locking temperature's own is in bold.

| process, supply | locked at -40 C: code, fc | locked at 27 C | locked at 85 C |
|---|---|---|---|
| tt, 1.8 V | 22: **1.001** / 1.013 / 0.980 | 20: 0.978 / **0.989** / 0.958 | 22: 1.001 / 1.013 / **0.980** |
| ss, 1.62 V | 43: **1.006** / 1.030 / 1.002 | 38: 0.960 / **0.984** / 0.958 | 40: 0.978 / 1.003 / **0.976** |
| ff, 1.98 V | 5: **1.007** / 1.011 / 0.964 | 4: 0.992 / **0.995** / 0.950 | 6: 1.021 / 1.026 / **0.979** |

| process, supply | model: held from -40 C, at 85 C | model: held from 85 C, at -40 C | transistors (record-drift): the same | model's worst trimmed error |
|---|---|---|---|---|
| tt, 1.8 V | 0.980 (-2.1%) | 1.001 (+2.2%) | 0.977, 1.012 | 2.0% |
| ss, 1.62 V | 1.002 (-0.3%) | 0.978 (+0.3%) | 0.987 (-0.4%), 0.991 (+0.4%) | 2.4% |
| ff, 1.98 V | 0.964 (-4.2%) | 1.021 (+4.3%) | 0.953 (-4.6%), 1.045 (+4.9%) | 2.1% |

For a held code the model's drift has the transistors' sign and size at each process: -0.3 /
+0.3% at ss against -0.4 / +0.4%, -4.2 / +4.3% at ff against -4.6 / +4.9%. A held code's cutoff
peaks near 27 C. Every trimmed error is within 2.5%, and range_err = 0 in every run. The model's
own rows in the same signoff run: model_match met in all 9 runs (1.70 to 2.15%), model_trimmed
met in all 9 (0.15 to 2.45%). The equations' cutoff used for the draws below
(meas.model_records.lowpass) is within 0.096% of these 27 simulated sweeps.

### Calibration over mismatch (model)

`make record-model-cal`, part 2: 500 draws (numpy default_rng, seed 5, the same draws at each
corner) about each corner's set. Each draw calibrates from reset; its cutoff at the held code
comes from the model's small-signal equations.

| term | sigma | source |
|---|---|---|
| gmr_ratio (the replica ota's Gm against the filter's) | 5% | ota copies, 30 seeds (dr5) |
| vos_r (the replica ota's offset, chopped) | 5 mV | 5% of a pair's current referred to its input (0.05 VL) |
| vos_cmp (the comparator in place) | 0.73 mV | 30 seeds (dr5; 8 seeds gave 0.22 mV) |
| c_r (the replica's plates), c1, c2 | 0.15%, 0.11%, 0.17% | the kit's MIM mismatch for 12, 26, 10 units |

| corner's set | no mismatch: code, fc | held codes | mean fc (MHz) | sigma | range (MHz) | outside 0.95..1.05 MHz | range_err |
|---|---|---|---|---|---|---|---|
| tt | 20, 0.990 | 8 to 37 | 0.993 | 5.3% | 0.842 to 1.188 | **31.0%** | 0 |
| ss_cold | 43, 1.006 | 27 to 63 | 1.012 | 5.3% | 0.859 to 1.185 | **36.4%** | 3 (at 63) |
| ff_hot | 6, 0.980 | 0 to 22 | 0.988 | 5.3% | 0.887 to 1.188 | **34.8%** | **16** (at 0) |

| share of the cutoff's variance (%) | gmr_ratio | vos_r | vos_cmp | c_r, c1, c2 | rest (code step, range limit) |
|---|---|---|---|---|---|
| tt | 94.2 | 3.8 | 0.3 | 0.2, 0, 0 | 1.6 |
| ss_cold | 94.8 | 3.1 | 0.3 | 0.2, 0, 0 | 1.7 |
| ff_hot | 92.4 | 5.1 | 0.3 | 0.2, 0, -0.1 | 2.1 |

The replica's Gm against the filter's dominates. Calibration trims the replica, and the filter
follows it only as well as the two otas match. A 5% sigma there alone leaves a third of parts
outside 5%, so with these terms the model misses fc_mismatch as the transistors do. At ff_hot, 16
of 500 draws ran out of range at code 0 (range_err), on the DAC before its span changed.

The replica's offset alone, with no other mismatch: -20 mV gives +8.4 / +8.9 / +7.2% and +20 mV
gives +1.2 / +2.7 / 0.0% at tt / ss_cold / ff_hot. The chop cancels the offset only in part: the
ota side's charge (3.3 to 3.7% of C_R) is turned round at the chop, which leaves a first-order
term, and the pairs' tanh adds a second-order rise of about (20 mV / VL)^2.

**The transistor mismatch run misses, and the model reproduces only part of the reason.**
fc_mismatch at tt gives 0.652 to 1.036 MHz with 6 of 8 outside (CI), and ss_cold reaches down to
0.624 MHz (record-mismatch). The replica's lock against the core at one code has sigma 7.5% about
a mean of 0.937 MHz (dr5). The model reproduces the part that comes from the ratio between ota
copies: about 5% sigma, symmetric about the nominal, with a third of parts outside. It does not
reproduce the mean's fall or the low tail (its lowest of 500 is 0.842 MHz), because its filter
leaves out what causes them:
- offsets in the filter's otas, which move a pair off centre and lower its Gm (ss_cold seed 5 on the DAC before its span changed, docs/failures.md);
- the loss of common mode when a cmfb's sinks turn off;
- any difference between OTA1 and OTA2, since one GmA stands for both (so no Q spread), and
  between pairs A and B (gmb_ratio is not drawn).

Its replica has an offset, but its filter has none.
