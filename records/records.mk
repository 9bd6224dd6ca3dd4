# ISELP recorded runs (design review DR-5, DR-7, DR-9, DR-12, WR-1, WR-6, WR-7, and the crossings):
# long runs outside CI, whose results, failures too, go into docs/records.md with the run that made
# them. Each writes its folder under build/records/ and its summary (signoff's table) there.
#   make record-dr5        30 mismatch seeds at tt: the replica's lock against the core at one code
#                          (fc_pred_mhz), the comparator in place (offset_mv), two otas' Gm ratio, the
#                          core's Q, H0 and common modes;
#                          main's code and fc per sample are the sign-off's fc_mismatch (8 seeds)
#   make record-settle     main with the search's settle window doubled (DR-7)
#   make record-drift      the code held from a lock at -40 C, its response at 85 C, and back (DR-9)
#   make record-mismatch   8 mismatch seeds of main at ss_cold and ff_hot (DR-12)
#   make record-wr6        main at {ss, ff} x {1.62, 1.98 V} x {-40, 85 C} (WR-6)
#   make record-trace      main's traced search at the three corners (WR-1)
#   make record-crossings  each block's shortest bench at the crossings (ss_cold, ff_hot_lv,
#                          ff_rc_high, ss_rc_low)
#   make record-crossings-main  main (a cold start with the logic, then fc at the held code) at
#                          ff_rc_high and ss_rc_low: fc, range_err and the held code
#   make record-datasheet  main and wake at the three corners, then the datasheet's plots
#                          (docs/plots.py -> docs/*.png) from those runs and the model's records
RECORDS := records/records.toml
REC_JOBS ?= 6
REC = signoff sim $(RECORDS)

.PHONY: record-datasheet record-dr5 record-settle record-drift record-mismatch record-wr6 record-trace record-crossings \
  record-crossings-main
record-dr5: all
	$(REC) replica comparator ota core --corner tt --samples 30 -j $(REC_JOBS) --out build/records/dr5

record-settle: all build/iselp_cal_cosim_settle2x.vvp
	ISELP_LOGIC=build/iselp_cal_cosim_settle2x.vvp ISELP_CAL_END_US=40 $(REC) main --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(REC_JOBS) --out build/records/settle2x

record-drift: all
	ISELP_RESP_TEMP=85 $(REC) main --corner tt,ss_cold,ff_hot --at temp=-40 --samples 0 -j $(REC_JOBS) \
	  --out build/records/drift_cold_to_hot
	ISELP_RESP_TEMP=-40 $(REC) main --corner tt,ss_cold,ff_hot --at temp=85 --samples 0 -j $(REC_JOBS) \
	  --out build/records/drift_hot_to_cold

record-mismatch: all
	$(REC) main --corner ss_cold,ff_hot --samples 8 -j $(REC_JOBS) --out build/records/mismatch_corners

record-wr6: all
	for c in ss_cold ff_hot; do for v in 1.62 1.98; do \
	  $(REC) main --corner $$c --at vdd=$$v --at vccd=$$v --at temp=-40,85 --samples 0 -j $(REC_JOBS) \
	    --out build/records/wr6_$${c}_$$v || exit 1; done; done

record-trace: all
	$(REC) main --corner tt,ss_cold,ff_hot --samples 0 -j $(REC_JOBS) --out build/records/trace

record-crossings: all
	$(REC) ota idac comparator ladder replica core stab startup --corner ss_cold,ff_hot_lv,ff_rc_high,ss_rc_low \
	  --samples 0 -j $(REC_JOBS) --out build/records/crossings

record-crossings-main: all
	$(REC) main --corner ff_rc_high,ss_rc_low --samples 0 -j 2 --out build/records/crossings_main

# power, a row at tt alone, misses at ff_hot here, so signoff sim exits non-zero; a missing record
# stops docs/plots.py
record-datasheet: all
	$(REC) main wake --corner tt,ss_cold,ff_hot --samples 0 -j $(REC_JOBS) --out build/records/datasheet \
	  || echo "record-datasheet: signoff sim exited non-zero"
	$(PYTHON) docs/plots.py build/records docs
