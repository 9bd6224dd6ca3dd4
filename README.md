# ISELP

ISELP is the anti-alias filter of a sky130 microcontroller's sensor front end: a self-tuning,
fully differential second-order Butterworth Gm-C low-pass with a 1 MHz cutoff, between the sensor
input and the ADC's PGA. Its transconductors are dynamic-threshold (DTMOS) pfet_01v8_lvt pairs in
weak inversion, gate tied to their own n-well. A replica integrator, a StrongARM comparator and a
SystemVerilog successive-approximation loop trim a 6-bit bias DAC each time the MCU enables it;
the code is held through power-down, so a warm wake skips the search.

Every block is on transistors, the logic in ngspice's d_cosim, over the specification's three
corners and mismatch; the filter core (OTA1, OTA2, both CMFBs and the MIM array) is drawn in Magic,
and every bench that holds the core simulates its extraction. A real-number SystemVerilog model
(model/iselp_model.sv) takes its parameters from block simulations at each corner; the logic has
a self-checking bench around it and goes through the kit's stock OpenROAD flow. The datasheet is
docs/datasheet.md; signoff/pending lists what is open, each with its reason.

## Block diagram

```
 vinp/vinn --1k--> +------------------ iselp_core (drawn) -------------+--> voutp/voutn (PGA 100 fF/side)
                   | OTA1: A(vin) + B(-vout) -> C1 (v1), 26 MIM units    |
                   | OTA2: A(v1)  + B(-vout) -> C2 (vout), 10 MIM units  |
                   | CMFB1, CMFB2 (integrating, 0.6 V)                   |
                   +------------------------^----------------------------+
 bias (PTAT + CTAT offset) -> idac: Iu*(24 + code) -> PMOS master (3 tail units) -> `bias` -> every tail
 vref -> ladder (r = Vth/Vs = 121/7) -> replica integrator (ota, cmfb, C_R = 12 MIM units, chop)
            -> auto-zeroed preamplifier + StrongARM --> cmp
 clk rst_n en cal -> iselp_cal (SAR, d_cosim) -> code[5:0] boost rep_* cmp_clk locked range_err
```

Blocks (ports, sizes and the range budget in docs/blocks.md): xschem leaf cells `ota`, `cmfb`,
`bias`, `idac`, `ladder`, `comparator`, `tgate` (xschem/; bias, idac and comparator are written
by their generators beside them); hand-written SPICE levels above them (spice/): `iselp_core`,
`iselp_bias`, `iselp_replica`, `iselp` (the top, with the kit's sky130_fd_sc_hd cells as the
logic's interface); the logic `rtl/iselp_cal.sv`; the core's layout `layout/iselp_core.tcl`.

## Results

Every figure below comes from one CI run: `.ci/run` on a clean clone of commit 81b5d4c in a
folder whose path holds capitals (`signoff run signoff/iselp.toml` and `signoff/iselp_core.toml`,
32 minutes on 8 cores with the tests, over the 30 minutes that CI aims at: main's twelve runs and
the model's three are most of it). That folder had no ../shared/lock beside it, so signoff's lock
check printed N/A there; `signoff lock` in the project passes. The commits after 81b5d4c change
only the docs, the pending list, the model's parameter sets in tests/cases/model/ (copied from
this run's model bench) and the rtl bench's check of the held code, which now accepts the
neighbour code inside a tie band (docs/failures.md); on them the rtl bench gives 0 failures
and 0 unknown outputs (`python3 -m meas.rtl`). Every bench that holds the filter core (main, noise, wake, thd, core,
replica, startup, and stab with the extraction's wiring lumped) simulates the drawn core's
extraction; signoff's table marks those figures "schematic" because the other blocks are
simulated from their netlists. The blocks' own benches (ota, idac, ladder, comparator) are on
the schematic. The logic runs in d_cosim. Only the rows model_match and model_trimmed come from
the real-number model. The verdicts are SIGNOFF OPEN for iselp (every miss on signoff/pending)
and SIGNOFF PASS for iselp_core (DRC, LVS, extraction, core_thd and its planted layout fault).
The four planted faults (tests/faults/: a DTMOS well on its source, caught by ota_pair_match; a
C_R unit with both plates on one node, caught by the model's model_trimmed; range_err tested on
the DAC's top end only, caught by the rtl bench's logic_bench; a DTMOS well apart from its gate in
the layout, caught by LVS) each turned a passing item into a failing one in that run.
The datasheet, docs/datasheet.md, has every row with its run, the modes and timing, the pins and
the plots.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| fc_tt: cutoff after calibration, typical | 0.95..1.05 MHz | 0.9881 | | | main | met |
| fc: cutoff after calibration | 0.95..1.05 MHz | 0.9881 | 0.9977 | 0.9828 | main | met |
| fc_mismatch: 8 samples at tt | 0.95..1.05 MHz | 0.652 to 1.036, 6 of 8 outside | | | main | open: unmet after three attempts (docs/records.md) |
| fc_2pct (stretch) | 0.98..1.02 MHz | 0.9881 | 0.9977 | 0.9828 | main | met |
| held code, spare LSB | | 19, 19 | 34, 29 | 10, 10 | main | |
| f0, Q at the held code | | 0.989 MHz, 0.707 | 1.010 MHz, 0.699 | 0.974 MHz, 0.713 | main | |
| cold_start: en to locked | <= 40 us | 25.5 | 25.5 | 25.5 | main | met |
| warm_wake: output within 1% | <= 5 us | 1.58 | 2.08 | 2.12 | wake | met |
| thd: 60 mVpp, 100 kHz | < 1 % | 0.399 | 0.524 | 0.321 | thd | met |
| noise: input-referred, 1 kHz..1 MHz | < 200 uVrms | 137 | | | noise | met (row at tt) |
| power: enabled and locked | < 36 uW | 33.1 | | | wake | met (row at tt) |
| pd_current: power-down, vdda | < 100 nA | | | 21.4 | wake | met (row at ff_hot) |
| cmfb_stability: worst CMFB loop | >= 45 deg | 50.6 | 50.6 | 48.3 | stab | met |
| bias_startup: en or supply ramp to 1% | <= 5 us | 2.00 | 4.78 | 2.00 | startup | met |
| logic_power: the routed logic locked, clock gated | < 36 uW | 0.41 | | | flow | met |
| ip_power_uw (goal): power + logic_power | <= 36 uW | 33.6 | | | wake, flow | met |
| model_match: the model against the core at the same code | <= 3 % | 2.12 | 2.01 | 1.28 | model | met |
| model_trimmed: the model after its own calibration | <= 5 % | 1.65 | 0.25 | 0.97 | model | met |
| logic_bench, logic_reset: the rtl bench's failures, unknown outputs | 0, 0 | 0, 0 | | | rtl | met (around the model, Icarus) |
| logic_setup, logic_hold: worst of slow and fast, 5% derate | >= 0 ns | 19.11, 0.156 | | | flow | met |
| logic_route: violations after detailed routing | 0 | 0 | | | flow | met |
| core_thd: the drawn core alone (iselp_core.toml), extracted | < 1 % | 0.392 | 0.521 | 0.313 | thd (core) | met |

The project's own rows, the tests that the design reviews name (docs/review.md):

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| core_q (DR-2), extracted core | 0.700..0.714 | 0.7073 | 0.7001 | 0.7140 | core | met |
| ota_fp (DR-1) | >= 50 MHz | 60.2 | 62.7 | 58.3 | ota | met |
| ota_pair_match (pair B against A) | +-1 % | 0.0000 | 0.0000 | 0.0000 | ota | met |
| ota_a0 (DR-11) | >= 60 dB | 65.6 | 64.5 | 61.3 | ota | met |
| ota_vsg_hot at 85 C (DR-10) | <= 0.40 V | 0.172 | 0.240 | 0.102 | ota | met |
| ota_junction_hot at 85 C (DR-10) | <= 1 % of Id | 0.005 | 0.026 | 0.001 | ota | met |
| range (DR-6) | range_err = 0 | 0 | 0 | 0 | main | met |
| idac_gmid (WR-4) | <= 10 /V | 6.13 | 8.04 | 5.00 | idac | met |
| idac_gate (DR-7) | <= 5 pF | 3.34 | 3.39 | 3.30 | idac | met |
| idac_dnl (DR-6) | +-0.5 LSB | 0.006 | 0.017 | 0.003 | idac | met |
| ladder_ratio (DR-8) | 17.19..17.39 | 17.286 | 17.286 | 17.286 | ladder | met |
| cmp_offset (WR-1), sigma of 8 samples in place | <= 1 mV | 0.27 | | | comparator | met |
| cmp_in_place (WR-1): wrong decisions on plates >= 1 mV | 0 | 0 | 0 | 0 | main | met |
| replica_precharge (DR-8) | +-0.1 % | -0.0009 | 0.0025 | 0.0007 | replica | met |
| replica_lock (DR-1, WR-2) | 0.99..1.01 MHz | 1.0048 | 1.0061 | 1.0017 | replica | met |
| wake_ready (WR-5): en to the bias within 1% with locked high | <= 5 us | 4.91 | 4.91 | 4.91 | wake | met |
| wake_lock_bias (WR-5): the bias as locked rises | +-1 % | -0.18 | 0.52 | -0.08 | wake | met |
| logic_abort (SR-1) | 0 | 0 | | | logic | met (RTL in Icarus, no corner) |
| logic_en_pulse (SR-2) | 0 | 0 | | | logic | met (RTL in Icarus, no corner) |

Beyond the three corners and the eight samples, the recorded runs (docs/records.md) show where the
design falls short: under mismatch the otas' mirrors and sinks give fc from 0.62 to 1.06 MHz at
ss_cold and ff_hot and a lost common mode in 3 of 30 cores; at the crossings where the
capacitors' corner runs against the transistors', core_q and replica_lock leave their 1% (there
the whole circuit locks inside the DAC's range at 1.002 and 0.962 MHz); A0 is 58.7 dB at ff,
1.62 V, 85 C; and one LSB of the DAC is up to 2.4% of fc at the low end of its range.
The replica is not drawn yet: its locked limits are copied, but no configuration includes them.
Each is on signoff/pending.

## Calibration and modes

The logic (rtl/iselp_cal.sv) runs on the 16 MHz bench clock through a kit clock gate
(sky130_fd_sc_hd__dlclkp_1) that is open only while it has work: a search, a warm wake, a pending
cal. Locked or off, its flops see no clock edge.

| mode | entered by | what happens |
|---|---|---|
| off | rst_n = 0 | everything cleared; no valid code |
| cold start | en rises with no valid code, or cal rises while enabled | boost 2 us (the idac's master buffered), bias and common mode 2 us, then six trials MSB first (settle 2 us, precharge C_R to +Vth and auto-zero the comparator 0.5 us, integrate -Vs for 16 clocks with the chop at 8, compare); the code is held and marked valid; locked rises 25.5 us after en. A search that ends at code 0 or 63 raises range_err |
| on | locked | filter and bias on; replica, ladder and comparator off; the logic's clock gated |
| power-down | en = 0 | the en pin switches the analog off itself (bias to vdda, every bias and common-mode node clamped to a rail) and clears locked and the logic's mode state asynchronously, so a stopped clock or a 40 ns pulse on en is seen; the held code and its valid flag stay |
| warm wake | en rises with a valid code, cal = 0 | boost 2 us, locked 4.9 us after en, once the tails are within 1% at the slowest corner; no search |

If en falls during a search, the search stops, the analog goes off, and the held code stays as it
was before the search: invalid if there was none (the next en runs a new search), else the last
completed code (the next en is a warm wake with it). A trial code is never marked valid; only a
completed search replaces the held code. A cal that rises again during a search restarts it.

The lock condition is Gm_r / C_R = r / (N * Tclk): the replica's two pairs (Gm_r = 2 Gm) ramp C_R
(12 units of the filter's MIM unit) from +Vth by -Vs, with r = Vth / Vs = 121/7 from the ladder's
unit counts and N = 16. The held code drifts with temperature once locked, so a change of
temperature calls for cal (the recorded drift is in docs/records.md).

## Layout

![iselp_core as drawn](docs/iselp_core_layout.png)

The filter core is drawn by layout/iselp_core.tcl (Magic, the kit's device generators for every
transistor, resistor strip and MIM unit; common-centroid DTMOS pairs with dummies, interdigitated
mirrors, one common-centroid MIM array with a dummy ring), 211 x 142 um. `make layout` writes the
GDS and the LVS netlist under build/; signoff/iselp_core.toml holds its DRC, LVS, extraction and
the row thd on the extraction, and signoff/iselp.toml simulates the extraction in every bench
that holds the core. The PNG is written by layout/png.py from the GDS.

## Running it

Tools the project needs, all on the machine it was built on: ngspice 45 (with d_cosim), xschem,
Magic, Icarus Verilog, GNU make, Python 3 with NumPy, the sky130A kit under `PDK_ROOT`,
OpenROAD-flow-scripts under `FLOW_HOME` (with OpenROAD, Yosys and KLayout), and the sign-off
command `signoff`. The datasheet's plots (docs/plots.py, not part of CI) also need matplotlib. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failure is on signoff/pending.

On a fresh machine, from the project's folder:

    make sim-main CORNER=tt     # the main job: the whole circuit at typical, cold start to response
    make test                   # the project's tests (measurement code, logic)

`make netlists` writes the cells' netlists to build/, `make logic` the logic for d_cosim, `make
layout` the core's GDS, `make sim-BENCH CORNER=tt|ss_cold|ff_hot` runs one bench at one corner,
and `make signoff` (or `.ci/run`, which CI calls) runs `signoff run` on every configuration in
signoff/. The recorded runs of the design reviews (long, outside CI) are `make record-dr5`,
`record-settle`, `record-drift`, `record-mismatch`, `record-wr6`, `record-trace` and
`record-crossings` (records/); the model's are `record-model-thd`, `record-model-cal` and
`record-model-spectrum`; their results are in docs/records.md. `make flow` runs the logic's flow
alone, and `make record-datasheet` the runs behind the datasheet's plots, and the plots.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf cells, their symbols, and the generators of bias, idac and comparator |
| spice/ | the core, the bias chain, the replica, the top level, the logic's d_cosim and held-state models |
| layout/ | the core's Magic script, its make rules and the PNG writer |
| rtl/ | iselp_cal.sv and its make rules |
| model/ | the real-number model of the whole IP (iselp_model.sv) |
| flow/ | the logic's OpenROAD configuration, constraints and the gate-level bench of its locked power |
| benches/ | ngspice decks, the bench fixture, the d_cosim wrapper, the model bench's decks and harness (benches/model), the rtl bench (benches/rtl) |
| meas/ | measurement code (response, settling, THD, loop gain, traced search), the main bench's two runs, the model bench and its fits, the rtl and flow benches |
| records/ | the recorded runs' configuration and make targets |
| tests/ | the project's tests; tests/logic holds the logic's Icarus benches, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| docs/ | the datasheet and its plots (and their script), blocks, the review table, design failures, recorded runs |
