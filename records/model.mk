# ISELP records from the real-number model (model/iselp_model.sv): the runs that the specification
# gives to the model because they are too long for CI (full linearity, long spectra, calibration).
# Results, misses too, in docs/records.md ("Records from the model"). Each target writes
# build/records/model_*/ (summary.md, values.txt, the runs' logs) and prints its summary;
# meas/model_records.py runs benches/model/iselp_model_rec.sv in Icarus, two runs at a time.
#   make record-model-thd       THD against the input (20 to 600 mVpp, 100 kHz) after calibration at
#                               the three corners' sets: the input at 1% and the THD at 60 mVpp
#   make record-model-cal       the model bench at -40, 27 and 85 C (signoff, 9 runs); the code held
#                               from each lock and read at the other temperatures; 500 mismatch draws
#                               about each corner's set (seed 5): the trimmed cutoff's spread
#   make record-model-spectrum  2^16-point coherent spectrum of the output, 60 mVpp near 100 kHz
MODEL_REC := $(PYTHON) -m meas.model_records

.PHONY: record-model-thd record-model-cal record-model-spectrum
record-model-thd:
	$(MODEL_REC) thd --out build/records/model_thd

# signoff's own verdicts on the model rows at the other temperatures do not stop the record; a
# run that leaves no model.params is listed by meas.model_records as a miss (and fails the target)
record-model-cal: all
	signoff sim signoff/iselp.toml model --corner tt,ss_cold,ff_hot --at temp=-40,27,85 --samples 0 -j 2 \
	  --out build/records/model_temp || echo "record-model-cal: signoff sim exited non-zero"
	$(MODEL_REC) cal --out build/records/model_cal --temp build/records/model_temp

record-model-spectrum:
	$(MODEL_REC) spectrum --out build/records/model_spectrum
