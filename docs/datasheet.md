# ISELP datasheet

ISELP is a self-tuning anti-alias low-pass filter for a sky130 microcontroller's sensor front end,
between the sensor input and the ADC's PGA: a fully differential second-order Butterworth Gm-C
filter with a 1 MHz cutoff. Its transconductors are dynamic-threshold (DTMOS) pfet_01v8_lvt
pairs in weak inversion, each device's gate tied to its own n-well. Each time the MCU enables
it, a replica integrator, a StrongARM comparator and a successive-approximation loop trim a 6-bit
bias DAC so that the cutoff lands on 1 MHz; the code is held through power-down, so a warm wake
takes no search.

Every figure below names the run that made it and whether it comes from the extracted core (the
drawn filter core's extraction, with the other blocks as schematics), the schematic, or the
real-number model. The runs are:

- **CI**: `.ci/run` on a clean clone of commit 81b5d4c (`signoff run signoff/iselp.toml`, and
  `signoff/iselp_core.toml` for the core alone), the run behind the README's results table; it
  holds every row below, the model's, the rtl bench's and the flow's too.
- **datasheet runs**: `make record-datasheet` (main and wake at the three corners, extracted
  core, the same figures as CI), which the plots below are drawn from; **records**:
  docs/records.md (recorded runs outside CI, each with its command).

## Pins

| pin | dir | supply | function |
|---|---|---|---|
| vinp, vinn | in | vdda | differential input about vcm, from the sensor through its source impedance (benches: 1 kohm a side) |
| voutp, voutn | out | vdda | differential output about vcm, into the PGA (benches: 100 fF a side) |
| vcm | in | vdda | input and output common mode, 0.6 V, from the MCU's reference buffer |
| vref | in | vdda | reference of the calibration ladder, 2 x vcm = 1.2 V (benches: through 100 ohm) |
| clk | in | vccd | 16 MHz clock; needed only while a search or a warm wake runs |
| rst_n | in | vccd | asynchronous reset, active low: clears the held code |
| en | in | vccd | enable; 0 is power-down (the analog switches off at once, without the clock) |
| cal | in | vccd | a rise while enabled starts a new search |
| locked | out | vccd | the filter is at its calibrated cutoff |
| range_err | out | vccd | the last search ended at code 0 or 63 (the cutoff may be off) |
| code5..code0 | out | vccd | the DAC code (the held code once locked) |
| vdda, vssa | supply | | analog supply 1.62 to 1.98 V, and ground |
| vccd | supply | | logic supply, equal to vdda |

Operating range: vdda = vccd from 1.62 to 1.98 V, -40 to 85 C. Corners of the sign-off: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V,
85 C, resistors and capacitors low). The filter is designed and signed off for the tt, ss and ff
transistor corners. The skewed corner fs is outside its range: there the DTMOS pairs lose their
drain headroom, and the search ended at code 63 with range_err (main at fs, on the DAC before its
span changed; not run since).

## Modes and timing

| mode | entered by | behaviour | time (CI, extracted core) |
|---|---|---|---|
| off | rst_n = 0 | everything cleared; no valid code | |
| cold start | en rises with no valid code, or cal rises while enabled | boost 2 us, bias and common mode 2 us, six trials of 3.6 us (settle 2 us, precharge 0.5 us, integrate 16 clocks with a chop at 8, compare); code held and marked valid | locked 25.5 us after en at every corner (limit 40 us) |
| on | locked | filter and bias on; replica, ladder, comparator off; the logic's clock gated | |
| power-down | en = 0 | analog off, every bias and common-mode node clamped to a rail, locked falls; the held code and its valid flag stay on vccd | |
| warm wake | en rises with a valid code | boost 2 us, no search; locked 4.9 us after en, once the tails are within 1% | output within 1% of final 1.58 / 2.08 / 2.12 us at tt / ss_cold / ff_hot (limit 5 us); locked with the bias within 1%: 4.91 us (wake) |

en falling during a search stops it: the held code stays as it was (invalid after a first
search, which the next en repeats). A trial code is never held. cal is a level; each rise is
served once. The logic's own benches check these cases (logic and rtl, below).

## Specification

Limits are the specification's (ISELP specification, section Rows); every row is judged by
`signoff run signoff/iselp.toml` at the three corners.

| row | limit | tt | ss_cold | ff_hot | run, source |
|---|---|---|---|---|---|
| fc: cutoff after calibration | 0.95..1.05 MHz | 0.9881 | 0.9977 | 0.9828 | CI, extracted core, logic in d_cosim |
| fc_2pct (stretch) | 0.98..1.02 MHz | met | met | met | CI |
| fc_mismatch: 8 mismatch samples at tt | 0.95..1.05 MHz | 0.652 to 1.036, 6 of 8 outside | | | CI, extracted core: **unmet** (see Open items) |
| cold_start | <= 40 us | 25.5 | 25.5 | 25.5 | CI, extracted core |
| warm_wake: output within 1%, 30 mV DC input | <= 5 us | 1.58 | 2.08 | 2.12 | CI, extracted core |
| thd: 60 mVpp differential, 100 kHz | < 1 % | 0.399 | 0.524 | 0.321 | CI, extracted core (whole circuit) |
| core_thd: the core alone, bias trimmed to 1 MHz | < 1 % | 0.392 | 0.521 | 0.313 | CI, iselp_core.toml, extracted |
| noise: input-referred, 1 kHz to 1 MHz | < 200 uVrms | 137 | | | CI, .noise of the locked filter (an estimate: ngspice has no periodic noise) |
| power: enabled and locked, vdda and vccd | < 36 uW | 33.1 | | | CI, wake bench, transistors |
| logic_power: the logic locked, clock gated | < 36 uW | 0.41 | | | CI, routed netlist at tt_025C_1v80 with a gate-level VCD |
| ip_power_uw (goal): power + logic_power | <= 36 uW | 33.6 | | | CI |
| pd_current: vdda in power-down | < 100 nA | | | 21.4 | CI, wake bench |
| cmfb_stability: worst loop | >= 45 deg | 50.6 | 50.6 | 48.3 | CI, stab bench (Tian probe) |
| bias_startup: en or supply ramp to 1% | <= 5 us | 2.00 | 4.78 | 2.00 | CI, startup bench |
| model_match: model against the core at the same code | <= 3 % | 2.12 | 2.01 | 1.28 | CI, model against the extracted core |
| model_trimmed: the model after its own calibration | <= 5 % | 1.65 | 0.25 | 0.97 | CI, model |
| untrimmed (printed): the model at code 19 against 1 MHz | | -3.4 % | -22.2 % | +14.0 % | CI, model |
| logic_bench: failures of the rtl bench around the model | 0 | 0 | | | CI, the RTL around the model |
| logic_reset: unknown outputs after reset | 0 | 0 | | | CI, Icarus |
| logic_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | 19.11 | | | CI, flow (slow: ss_n40C_1v60) |
| logic_hold: worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.156 | | | CI, flow (fast: ff_n40C_1v95) |
| logic_route: violations after detailed routing | 0 | 0 | | | CI, flow |

The held codes are 19 / 34 / 10 at tt / ss_cold / ff_hot (CI); f0 and Q at the held code 0.989
MHz and 0.707, 1.010 MHz and 0.699, 0.974 MHz and 0.713. The logic's leakage is 1.2 nW at
typical (CI, flow); the routed logic is 261 cells on 78 x 78 um.

The model (model/iselp_model.sv) takes every parameter from block simulations at the same corner
(meas/model_bench.py): Gm per DAC code, the node capacitances (the core's MIM units and extracted
wiring plus the ota's pin capacitances), the ota's excess pole and A0, C_R and the replica's Gm,
the ladder's ratio and the bias chain's time constants. It locks at codes 20 / 36 / 11 where the
transistors hold 19 / 34 / 10, and its cutoff is 2.1 / 2.0 / 1.3% below the extracted core's at the
same code (its Q 1.3 to 1.4% lower). The cause, found after the CI run and not yet mended: the ota
as drawn has more excess phase than the ota as a block. With v1 and vout each held by a 0 V source
in turn (two decks run by hand, built from a model bench run's core deck at tt, code 20), the drawn
core gives OTA2 a Gm of 7.75 uS (the model's law: 7.74 uS) with a lag of 1.24 degrees at 1 MHz, an
equivalent pole of 46 MHz against the block's 79 MHz, C1 1.78 pF (the model's 1.79) and on vout a
capacitive admittance of 0.774 pF, about 0.80 pF once the damping pair's delay is taken out,
against the model's 0.821 pF. More excess phase raises Q, which is what the core shows. The ota's
schematic lacks the wiring that the extraction puts on the mirror nodes (docs/failures.md); the
pairs' Miller share, driven alone in the block simulation, adds 4 fF a pair to the model's C1 and
C2 that the filter, whose pairs work against each other, does not see (the model bench's block deck
run by hand with both pairs driven in opposition). Next: the ota's block simulation with the
extraction's wiring on its inner nodes, and its pins driven as in the filter.

## Cutoff drift and when to call cal

Once locked, the held code follows the bias resistor's temperature coefficient. A code held from
one end of the temperature range to the other can leave fc outside the 5% of the row fc: at ff with
the resistors and capacitors low and 1.98 V, a code locked at -40 C fails it at 85 C (a run of the
whole circuit with the extracted core, outside the recorded targets). Raise cal after a
temperature change of more than about half the range (60 C), and after a smaller one where 2%
matters. The code also moves with the supply (ss, -40 C: code 34 at 1.62 V, 32 at 1.98 V; records,
WR-6), about 3% of Gm: a change of supply of more than half its range calls for cal as well (an
estimate from those codes, not a run with a held code).

## Power-down

en = 0 switches the analog off through the top level's kit buffer, without waiting for the
clock: `bias` goes to vdda (every tail off), the common-mode and bias nodes of the otas, cmfbs
and replica are clamped to a rail, the ladder is disconnected from vref. vdda draws 21.4 nA at
ff_hot (CI, wake bench). The logic clears locked and its mode state asynchronously and keeps the
held code on vccd; its clock is gated, so the locked or off logic draws only leakage (1.2 nW) and
the clock gate's clock pin (0.41 uW at 16 MHz; stop clk in power-down to save it). The wake bench
starts its warm wake from discharged bias nodes, the state a long power-down leaves.

## Input range

- Common mode: vcm = 0.6 V, given by the bench; the otas' DTMOS pairs and cmfbs are designed
  and signed off there only.
- Differential: THD is 0.40 / 0.53 / 0.32 % at 60 mVpp and 100 kHz on the transistors (CI). The
  model reaches 1% THD at 97 / 82 / 114 mVpp at tt / ss_cold / ff_hot (`make
  record-model-thd`; records, "Records from the model"). It holds each pair's tanh law only and
  gives 2 to 16% less THD than the extracted core at 60 mVpp, so above 60 mVpp it is a guide,
  not a sign-off figure: keep the input below about 80 mVpp differential for 1%.

## Plots

The response after calibration at the three corners (datasheet runs, extracted core). Above
about 10 MHz the stopband stops falling: a notch near 13 MHz, then a floor near -50 dB, which
the anti-alias budget of the ADC behind it must allow for:

![response](response.png)

A warm wake with a 30 mV DC input (datasheet runs, extracted core; dotted: locked). At
ss_cold the output overshoots to about 89 mV while the bias rises, 1.1 us after en, before it
settles within 1% at 2.08 us:

![wake](wake.png)

The calibration search at tt: the replica's plates at each comparator decision (datasheet run,
extracted core, logic in d_cosim):

![search](search.png)

The input-referred noise density at tt, locked (datasheet run, .noise of the extracted core, an
estimate):

![noise](noise.png)

THD against the input amplitude at 100 kHz (the model, `make record-model-thd`):

![thd](thd.png)

The filter core as drawn (OTA1, OTA2, both CMFBs and the MIM array; 211 x 142 um):

![layout](iselp_core_layout.png)

The plots are drawn by docs/plots.py from the recorded runs (`make record-datasheet`).

## Open items

Printed by CI from signoff/pending; none is hidden here.

- **fc_mismatch** is unmet: under mismatch at tt, 6 of 8 samples fall outside 5% (0.652 to 1.036
  MHz). The otas' small mirrors and common-mode sinks (held small by the 50 MHz mirror pole) give
  a 5% sigma between the replica's ota and the filter's and input offsets of tens of mV; three
  recorded attempts and their analysis are in docs/records.md.
- Found in the recorded runs outside CI: Q and the replica's lock leave their 1% where the
  capacitor corner runs against the transistors' (the whole circuit there locks inside the DAC's
  range at 1.002 and 0.962 MHz), A0 is 58.7 dB at ff, 1.62 V, 85 C, one LSB of the DAC is up to
  2.4% of fc at the low end of its range, and the core's common mode is lost in 3 of 30 mismatch
  samples.
