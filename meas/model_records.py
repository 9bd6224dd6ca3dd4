"""The records from the real-number model: the long runs that the specification gives to the model
(full linearity, long spectra, calibration), run by `make record-model-...` (records/model.mk),
results in docs/records.md ("Records from the model").

    python3 -m meas.model_records thd      --out DIR
    python3 -m meas.model_records cal      --out DIR --temp SIGNOFF_RUN
    python3 -m meas.model_records spectrum --out DIR

Every run is benches/model/iselp_model_rec.sv (the whole model, model/iselp_model.sv, with its
logic, rtl/iselp_cal.sv) in Icarus, two at a time, from reset through the search to the held code:
  thd       at each sign-off corner's parameter set (tests/cases/model/): THD of the differential
            output (harmonics 2..10, as the thd bench) for a 100 kHz differential tone of
            AMPLITUDES_VPP, and the input at 1% THD (interpolated in log-log)
  cal       the held code over temperature: the model bench's parameter sets at -40, 27 and 85 C
            (SIGNOFF_RUN: `signoff sim ... model --at temp=...`), locked at one temperature, the
            code held and the response read with another's (benches/model/iselp_model_tb.sv,
            +mode=code); and DRAWS mismatch draws of MISMATCH's terms about each corner's set
            (seed SEED), the trimmed cutoff of each from the model's small-signal equations at the
            held code (lowpass), the spread and each term's share of it
  spectrum  a coherent record of N_SPECTRUM samples of the output for a 60 mVpp tone near 100 kHz
            at each corner's set: its harmonics, SFDR and floor
Each writes its logs, summary.md (the tables of docs/records.md) and values.txt into DIR (thd
also thd.csv: corner, amplitude_mvpp, thd_pct, for docs/plots.py) and prints the summary. A run or a measurement that fails is listed in the summary as a miss with its
reason, and the command exits 1 once everything else is written.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import MeasureError, model_bench, thd
from .model_bench import NAMES, read_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
CORNERS = ("tt", "ss_cold", "ff_hot")
JOBS = 2                                  # cores
FC_HZ = 1e6

# THD: a 100 kHz tone, 20 to 600 mVpp differential and the specification's 60 mVpp; 30 us held
# (the filter's poles decay by e^-130 in it), then two periods sampled every 10 ns
F_TONE = 1e5
AMPLITUDES_VPP = tuple(sorted({round(float(v), 5) for v in np.geomspace(0.02, 0.6, 16)} | {0.06}))
SPEC_VPP = 0.06
SETTLE_NS = 30000
TS_THD_NS = 10
PERIODS = 2
THD_LEVEL = 0.01
HARMONICS = 10                            # harmonics 1..10, as the thd bench (meas.thd)
# the drawn core's THD at 60 mVpp, 100 kHz (signoff/iselp_core.toml, core_thd row, extracted; README)
CORE_THD_PCT = {"tt": 0.392, "ss_cold": 0.521, "ff_hot": 0.313}
# the whole circuit's (signoff/iselp.toml, thd row, extracted core; README)
MAIN_THD_PCT = {"tt": 0.394, "ss_cold": 0.528, "ff_hot": 0.316}

# spectrum: 2^16 samples 20 ns apart (50 MHz), an odd number of periods nearest 100 kHz
N_SPECTRUM = 2 ** 16
TS_SPECTRUM_NS = 20

# mismatch draws about a corner's set: (how the draw acts, sigma, source). "add": value + sigma*z;
# "rel": value * (1 + sigma*z); "plates": the replica's plates (c_rh) * (1 + sigma*z), c_r by the
# same charge (the ota's side of C_R is not MIM).
MIM_UNIT_SIGMA = 0.028 / 5.245           # the kit's cap_mim_m3_1: 2.8% um / sqrt(W*L), a 5.245 um unit
MISMATCH = {
    "vos_cmp": ("add", 0.73e-3, "the comparator's residual offset in place, 30 seeds (make record-dr5)"),
    "vos_r": ("add", 5e-3, "the replica ota's input offset: 5% of a pair's current (ota copies, dr5) over its VL"),
    "gmr_ratio": ("rel", 0.05, "the replica ota's Gm against the filter's: ota copies sigma 5.0% (dr5)"),
    "c_r": ("plates", MIM_UNIT_SIGMA / math.sqrt(12), "12 MIM units (kit mismatch)"),
    "c1": ("rel", MIM_UNIT_SIGMA / math.sqrt(26), "26 MIM units (kit mismatch, on the whole C1)"),
    "c2": ("rel", MIM_UNIT_SIGMA / math.sqrt(10), "10 MIM units (kit mismatch, on the whole C2)"),
}
DRAWS = 500
SEED = 5
VOS_R_STEP = 20e-3                        # the replica's offset alone, +-20 mV (chopped: second order)
FC_TOL = 0.05                             # fc_mismatch's 0.95..1.05 MHz
TEMPS = (-40.0, 27.0, 85.0)
CHECK_TOL = 0.002                         # the equations' fc against the simulated response's

_VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
_TONE = re.compile(r"^tone (\d+) (\S+) (\S+) (\d+) (\d+) (\d+)$")
_RUN = re.compile(r"^(\w+?)_temp_(-?\d+(?:\.\d*)?)$")


# ---- parameter sets

def apply_draw(base, z, terms=MISMATCH):
    """The parameter set BASE with standard normal draws z = {term: value} applied (terms' laws)."""
    params = dict(base)
    for name, value in z.items():
        if name not in terms:
            raise MeasureError(f"no mismatch term {name}")
        law, sigma, _ = terms[name]
        if law == "add":
            params[name] = base[name] + sigma * value
        elif law == "rel":
            params[name] = base[name] * (1 + sigma * value)
        elif law == "plates":
            plates = base["c_rh"] * sigma * value
            params["c_rh"] = base["c_rh"] + plates
            params["c_r"] = base["c_r"] + plates
        else:
            raise MeasureError(f"unknown law {law} of term {name}")
    return params


# ---- the model's small-signal response, from its equations (model/iselp_model.sv)

def gm_a(params, code):
    """The model's DAC law: pair A's Gm = gm_unit (n0 + code - dac_curv code^2)."""
    return params["gm_unit"] * (params["n0"] + code - params["dac_curv"] * code * code)


def transfer(params, code, f_hz):
    """H = vout/vin at f_hz of the model's filter at a held, settled code: the two integrators
        C1 v1 s = i1 - go v1,  i1 (1 + s tau_p) = GmA vin - GmB vo      (OTA1)
        C2 vo s = i2 - go vo,  i2 (1 + s tau_p) = GmA v1  - GmB vo      (OTA2)
    with GmA = gm_a(code), GmB = gmb_ratio GmA, go = GmA / a0, tau_p = 1 / (2 pi fp)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    ga = gm_a(params, code)
    gb = params["gmb_ratio"] * ga
    go = ga / params["a0"]
    p = 1 / (1 + s / (2 * np.pi * params["fp"]))
    y1, y2 = s * params["c1"] + go, s * params["c2"] + go
    return p * p * ga * ga / (y1 * y2 + p * gb * y1 + p * p * ga * gb)


def _bisect(fun, lo, hi, steps=60):
    """The root of fun (a sign change between lo and hi), bisected in log f."""
    a, b = math.log(lo), math.log(hi)
    fa = fun(lo)
    for _ in range(steps):
        m = (a + b) / 2
        fm = fun(math.exp(m))
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return math.exp((a + b) / 2)


def lowpass(params, code):
    """{fc_hz, f0_hz, q, h0_db} of the model's filter at a held code (as meas.response.lowpass
    reads a sweep: fc at -3 dB, f0 at -90 degrees, Q = |H(f0)| / H(0)), from `transfer`."""
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} lies outside 0..63")
    if gm_a(params, code) <= 0:
        raise MeasureError("the filter's Gm is not positive at this code")
    h0 = float(abs(transfer(params, code, 0.0)))
    grid = np.geomspace(1e3, 1e9, 6001)
    h = transfer(params, code, grid)
    gain = np.abs(h) / h0
    k = np.nonzero(gain < 1 / math.sqrt(2))[0]
    j = np.nonzero((h.real < 0) & (h.imag < 0))[0]
    if len(k) == 0 or k[0] == 0 or len(j) == 0 or j[0] == 0:
        raise MeasureError("the model's response has no cutoff below 1 GHz")
    fc = _bisect(lambda f: abs(transfer(params, code, f)) / h0 - 1 / math.sqrt(2), grid[k[0] - 1], grid[k[0]])
    f0 = _bisect(lambda f: transfer(params, code, f).real, grid[j[0] - 1], grid[j[0]])
    q = float(abs(transfer(params, code, f0)) / h0)
    return {"fc_hz": fc, "f0_hz": f0, "q": q, "h0_db": 20 * math.log10(h0)}


# ---- the harness's log

def parse_log(text):
    """(values, tones) of a harness log: its `name = value` lines, and per tone
    ({k, vpp, f_hz, settle_ns, ts_ns, n}, samples). MeasureError unless it ran to `done`, or if a
    tone's samples are short or garbled."""
    lines = text.splitlines()
    err = [line for line in lines if re.match(r"^(error|FATAL|ERROR)", line)]
    if err or "done" not in lines:
        raise MeasureError(f"the model's run failed: {(err or lines or ['no output'])[-1].strip()}")
    values = {}
    for name, value in _VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"the run printed a garbled value: {name} = {value}") from None
    tones, current, samples = [], None, []

    def close():
        if current is not None:
            if len(samples) != current["n"]:
                raise MeasureError(f"tone {current['k']}: {len(samples)} samples, not {current['n']}")
            tones.append((current, np.array(samples)))

    for line in lines:
        if line.startswith("tone "):
            close()
            m = _TONE.match(line.strip())
            if not m:
                raise MeasureError(f"garbled tone header: {line!r}")
            k, vpp, f, settle, ts, n = m.groups()
            current = {"k": int(k), "vpp": float(vpp), "f_hz": float(f), "settle_ns": int(settle),
                       "ts_ns": int(ts), "n": int(n)}
            samples = []
        elif line.startswith("s "):
            if current is None:
                raise MeasureError("a sample before any tone")
            try:
                samples.append(float(line[2:]))
            except ValueError:
                raise MeasureError(f"garbled sample: {line!r}") from None
    close()
    return values, tones


# ---- THD against amplitude

def tone_thd(samples, f_hz, ts_ns, count=HARMONICS):
    """(THD ratio, harmonics 1..count) of a record of samples ts_ns apart holding whole periods of
    f_hz and one sample more; the samples are the fit's grid (meas.thd.harmonics)."""
    y = np.asarray(samples, dtype=float)
    per = 1 / (f_hz * ts_ns * 1e-9)          # samples a period
    periods = (len(y) - 1) / per
    if abs(per - round(per)) > 1e-6 or round(per) < 2 * count + 2:
        raise MeasureError(f"{ts_ns} ns does not divide a period of {f_hz:g} Hz into enough whole samples")
    if len(y) < 2 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the record of {len(y)} samples does not hold whole periods and one sample")
    if not np.all(np.isfinite(y)):
        raise MeasureError("a sample is not finite")
    t = np.arange(len(y)) * ts_ns * 1e-9
    amps = thd.harmonics(t, y, f_hz, 0.0, int(round(periods)), count, points_per_period=int(round(per)))
    if amps[0] <= 0:
        raise MeasureError("the record holds no fundamental")
    return float(np.sqrt(np.sum(amps[1:] ** 2)) / amps[0]), amps


def vpp_at(vpp, ratio, level=THD_LEVEL):
    """The input where ratio (THD, rising with the input) first reaches `level`, interpolated in
    log-log between the sweep's points; MeasureError if the sweep starts above it or never gets there."""
    vpp, ratio = np.asarray(vpp, dtype=float), np.asarray(ratio, dtype=float)
    if len(vpp) < 2 or len(vpp) != len(ratio) or np.any(np.diff(vpp) <= 0) or np.any(vpp <= 0) or np.any(ratio <= 0):
        raise MeasureError("a sweep needs two or more rising, positive inputs and positive THD")
    above = np.nonzero(ratio >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"THD stays below {100 * level:g}% up to {1e3 * vpp[-1]:g} mVpp")
    k = above[0]
    if k == 0:
        raise MeasureError(f"THD is already {100 * ratio[0]:.3g}% at {1e3 * vpp[0]:g} mVpp")
    share = (math.log(level) - math.log(ratio[k - 1])) / (math.log(ratio[k]) - math.log(ratio[k - 1]))
    return float(math.exp(math.log(vpp[k - 1]) + share * (math.log(vpp[k]) - math.log(vpp[k - 1]))))


# ---- spectrum

def coherent(f_target, n, ts_s):
    """(f, cycles) of the tone nearest f_target that fills a record of n samples ts_s apart with a
    whole number of periods prime to n (every sample at another phase)."""
    if n < 8 or ts_s <= 0 or not 0 < f_target < 0.5 / ts_s:
        raise MeasureError("a coherent tone needs 8 or more samples and a tone below half the sample rate")
    m0 = f_target * n * ts_s
    best = None
    for m in range(max(1, int(m0) - n // 2), int(m0) + n // 2 + 2):
        if 1 <= m < n / 2 and math.gcd(m, n) == 1 and (best is None or abs(m - m0) < abs(best - m0)):
            best = m
    if best is None:
        raise MeasureError(f"no whole number of periods prime to {n} near {m0:g}")
    return best / (n * ts_s), best


def spectrum(samples, cycles, count=HARMONICS):
    """Figures of a coherent record (no window) whose tone makes `cycles` periods:
    {a1 (the tone's amplitude), hd_dbc {k: dBc} for harmonics 2..count (folded into the band),
    thd (ratio, harmonics 2..count), sfdr_db and spur_bin (the largest bin but DC and the tone),
    floor_dbc (the median bin), leak_dbc (the larger of the tone's two neighbours), dc}."""
    y = np.asarray(samples, dtype=float)
    n = len(y)
    if n < 16 or not np.all(np.isfinite(y)):
        raise MeasureError("a spectrum needs 16 or more finite samples")
    if int(cycles) != cycles or not 1 <= cycles < n / 2:
        raise MeasureError(f"{cycles} periods is not a whole number inside the band of {n} samples")
    cycles = int(cycles)
    amp = np.abs(np.fft.rfft(y)) * 2 / n
    amp[0] /= 2
    if n % 2 == 0:
        amp[-1] /= 2
    a1 = amp[cycles]
    others = amp.copy()
    others[[0, cycles]] = 0
    if a1 <= 0 or others.max() >= a1:
        raise MeasureError(f"the largest tone is not at bin {cycles}: the record is not of that tone")
    spur = int(np.argmax(others))
    hd = {}
    for k in range(2, count + 1):
        b = (k * cycles) % n
        b = n - b if b > n / 2 else b
        hd[k] = 20 * math.log10(max(amp[b], 1e-300) / a1)
    harm = np.array([10 ** (v / 20) for v in hd.values()])
    neighbours = max(amp[cycles - 1] if cycles > 1 else 0.0, amp[cycles + 1])
    return {"a1": float(a1), "hd_dbc": hd, "thd": float(np.sqrt(np.sum(harm ** 2))),
            "sfdr_db": float(20 * math.log10(a1 / others[spur])), "spur_bin": spur,
            "floor_dbc": float(20 * math.log10(max(np.median(amp[1:]), 1e-300) / a1)),
            "leak_dbc": float(20 * math.log10(max(neighbours, 1e-300) / a1)), "dc": float(amp[0])}


# ---- statistics

def spread(fc_hz, tol=FC_TOL, nominal=FC_HZ):
    """{n, mean, sigma, min, max, worst, worst_index, outside} of cutoffs (Hz): worst the one
    farthest from nominal (either side), outside the share beyond nominal*(1 +- tol)."""
    fc = np.asarray(fc_hz, dtype=float)
    if len(fc) < 2 or not np.all(np.isfinite(fc)):
        raise MeasureError("a spread needs two or more finite cutoffs")
    dev = np.abs(fc / nominal - 1)
    k = int(np.argmax(dev))
    return {"n": len(fc), "mean": float(fc.mean()), "sigma": float(fc.std(ddof=1)), "min": float(fc.min()),
            "max": float(fc.max()), "worst": float(fc[k]), "worst_index": k,
            "outside": float(np.mean(dev > tol))}


def shares(z, err):
    """Each term's share of err's variance from a least-squares fit err = a + sum b_k z_k over the
    draws (z: draws x terms): b_k cov(z_k, err) / var(err), which sum to the fit's R^2; and the
    rest, 1 - R^2 (what no term explains linearly: the code step, curvature). (shares, rest)."""
    z, err = np.asarray(z, dtype=float), np.asarray(err, dtype=float)
    if z.ndim != 2 or len(err) != z.shape[0] or z.shape[0] <= z.shape[1] + 1:
        raise MeasureError("the fit needs more draws than terms, one error a draw")
    if not np.all(np.isfinite(z)) or not np.all(np.isfinite(err)):
        raise MeasureError("a draw or an error is not finite")
    var = err.var()
    if var <= 0:
        raise MeasureError("the errors do not vary")
    a = np.column_stack([np.ones(len(err)), z])
    coef, *_ = np.linalg.lstsq(a, err, rcond=None)
    cov = ((z - z.mean(axis=0)) * (err - err.mean())[:, None]).mean(axis=0)
    part = coef[1:] * cov / var
    return [float(p) for p in part], float(1 - part.sum())


def temp_runs(folder):
    """{(corner, temp): path of model.params} of a `signoff sim ... model --at temp=...` run folder."""
    base = Path(folder) / "spec" / "model"
    if not base.is_dir():
        raise MeasureError(f"{base}: no model runs")
    runs = {}
    for sub in sorted(base.iterdir()):
        m = _RUN.match(sub.name)
        if m and (sub / "model.params").is_file():
            runs[(m.group(1), float(m.group(2)))] = sub / "model.params"
    return runs


# ---- running the harness

def compile_harness(folder):
    """iselp_model_rec compiled by Icarus into FOLDER (meas.model_bench.compile_model)."""
    return model_bench.compile_model(folder, "iselp_model_rec")


def run_harness(compiled, params, folder, name, args=(), keep_log=True):
    """Run the harness at the parameter set `params` ({name: value}); its (values, tones)."""
    path = os.path.join(folder, f"{name}.params")
    model_bench.write_parameters(path, params, [f"meas/model_records.py, run {name}"])
    done = subprocess.run(["vvp", "-n", compiled, f"+model_params={path}", *args], capture_output=True,
                          text=True, cwd=folder)
    text = done.stdout + done.stderr
    if keep_log:
        Path(folder, f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"run {name}: vvp exited {done.returncode}: {text.strip()[-200:]}")
    return parse_log(text)


def lock(values, name):
    """(code, range_err, t_lock_us) of a run's values."""
    try:
        return int(values["lock_code"]), int(values["range_err"]), values["t_lock_us"]
    except KeyError as key:
        raise MeasureError(f"run {name} printed no {key.args[0]}") from None


def parallel(jobs):
    """Run (name, callable) jobs two at a time; {name: result or the MeasureError}."""
    def one(job):
        try:
            return job[1]()
        except MeasureError as error:
            return error
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip([j[0] for j in jobs], pool.map(one, jobs)))


def corner_sets():
    return {c: read_params(CASES / f"iselp_{c}.params") for c in CORNERS}


# ---- the records

def record_thd(out):
    compiled = compile_harness(out)
    tones = Path(out, "tones.txt")
    per = int(round(1e9 / (F_TONE * TS_THD_NS)))
    tones.write_text("# vpp f_hz settle_ns ts_ns n\n" + "".join(
        f"{v:.6g} {F_TONE:.6g} {SETTLE_NS} {TS_THD_NS} {PERIODS * per + 1}\n" for v in AMPLITUDES_VPP))
    sets = corner_sets()
    got = parallel([(c, lambda c=c: run_harness(compiled, sets[c], out, f"thd_{c}", ["+mode=tones", f"+tones={tones}"]))
                    for c in CORNERS])
    misses, values, rows, sweep = [], {}, [], ["| mVpp | " + " | ".join(f"THD {c} (%)" for c in CORNERS) + " |",
                                               "|---|" + "---|" * len(CORNERS)]
    curves = {}
    for c in CORNERS:
        try:
            if isinstance(got[c], MeasureError):
                raise got[c]
            vals, recs = got[c]
            code, rerr, _ = lock(vals, f"thd_{c}")
            if len(recs) != len(AMPLITUDES_VPP):
                raise MeasureError(f"{len(recs)} tones, not {len(AMPLITUDES_VPP)}")
            res = [tone_thd(y, h["f_hz"], h["ts_ns"]) for h, y in recs]
            ratio = np.array([r[0] for r in res])
            curves[c] = ratio
            at60 = ratio[AMPLITUDES_VPP.index(SPEC_VPP)]
            amps60 = res[AMPLITUDES_VPP.index(SPEC_VPP)][1]
            try:
                v1 = f"{1e3 * vpp_at(AMPLITUDES_VPP, ratio):.1f}"
                values[f"vpp_1pct_{c}_mv"] = float(v1)
            except MeasureError as error:
                v1 = f"miss: {error}"
                misses.append(f"{c}: 1% THD not found: {error}")
            hd3 = 20 * math.log10(amps60[2] / amps60[0])
            values[f"thd60_{c}_pct"] = 100 * at60
            rows.append(f"| {c} | {code} | {1e3 * sets[c]['vl']:.1f} | {100 * at60:.3f} | {hd3:.1f} | "
                        f"{CORE_THD_PCT[c]:.3f} / {MAIN_THD_PCT[c]:.3f} | {100 * (100 * at60 / CORE_THD_PCT[c] - 1):+.0f}% | {v1} |")
        except MeasureError as error:
            misses.append(f"{c}: {error}")
            rows.append(f"| {c} | | {1e3 * sets[c]['vl']:.1f} | miss | | {CORE_THD_PCT[c]:.3f} / {MAIN_THD_PCT[c]:.3f} | | |")
    for i, v in enumerate(AMPLITUDES_VPP):
        sweep.append(f"| {1e3 * v:.1f} | " + " | ".join(f"{100 * curves[c][i]:.4g}" if c in curves else "miss"
                                                      for c in CORNERS) + " |")
    with open(os.path.join(out, "thd.csv"), "w") as stream:   # the datasheet's plot (docs/plots.py)
        stream.write("corner,amplitude_mvpp,thd_pct\n")
        for c in curves:
            stream.write("".join(f"{c},{1e3 * v:.6g},{100 * r:.6g}\n" for v, r in zip(AMPLITUDES_VPP, curves[c])))
    table = ["| corner's set | held code | VL (mV) | model THD at 60 mVpp (%) | HD3 (dBc) | core / whole circuit, extracted (%) | model against core | input at 1% THD (mVpp) |",
             "|---|---|---|---|---|---|---|---|"] + rows
    return finish(out, "thd", [f"100 kHz differential tone after calibration; THD = harmonics 2..{HARMONICS}, "
                              f"{PERIODS} periods sampled every {TS_THD_NS} ns after {SETTLE_NS / 1000:g} us", ""]
                  + table + ["", "THD against the input:", ""] + sweep, values, misses)


def record_spectrum(out):
    compiled = compile_harness(out)
    f, cycles = coherent(F_TONE, N_SPECTRUM, TS_SPECTRUM_NS * 1e-9)
    tones = Path(out, "tones.txt")
    tones.write_text(f"# vpp f_hz settle_ns ts_ns n\n{SPEC_VPP:.6g} {f:.12g} {SETTLE_NS} {TS_SPECTRUM_NS} {N_SPECTRUM}\n")
    sets = corner_sets()
    got = parallel([(c, lambda c=c: run_harness(compiled, sets[c], out, f"spectrum_{c}", ["+mode=tones", f"+tones={tones}"]))
                    for c in CORNERS])
    fs = 1e9 / TS_SPECTRUM_NS
    rows, misses, values = [], [], {}
    for c in CORNERS:
        try:
            if isinstance(got[c], MeasureError):
                raise got[c]
            vals, recs = got[c]
            code, _, _ = lock(vals, f"spectrum_{c}")
            if len(recs) != 1:
                raise MeasureError(f"{len(recs)} records, not 1")
            sp = spectrum(recs[0][1], cycles)
            spur_f = sp["spur_bin"] * fs / N_SPECTRUM
            harm = {k: sp["hd_dbc"][k] for k in (2, 3, 4, 5, 7, 9)}
            rows.append(f"| {c} | {code} | {1e3 * sp['a1']:.3f} | " + " | ".join(f"{v:.1f}" for v in harm.values())
                        + f" | {100 * sp['thd']:.3f} | {sp['sfdr_db']:.1f} at {spur_f / 1e3:.1f} kHz | {sp['floor_dbc']:.0f} |")
            values.update({f"sfdr_{c}_db": sp["sfdr_db"], f"hd3_{c}_dbc": sp["hd_dbc"][3], f"thd_{c}_pct": 100 * sp["thd"]})
        except MeasureError as error:
            misses.append(f"{c}: {error}")
            rows.append(f"| {c} | miss | | | | | | | | | | |")
    head = [f"{SPEC_VPP * 1e3:g} mVpp differential at {f / 1e3:.3f} kHz ({cycles} periods in {N_SPECTRUM} samples "
            f"{TS_SPECTRUM_NS} ns apart, {fs / 1e6:g} MHz, coherent, no window), after calibration", "",
            "| corner's set | held code | tone (mV peak) | HD2 | HD3 | HD4 | HD5 | HD7 | HD9 (dBc) | THD (%) | SFDR (dB) | median bin (dBc) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    return finish(out, "spectrum", head + rows, values, misses)


def record_cal(out, temp_folder, draws=DRAWS):
    compiled = compile_harness(out)
    tb = model_bench.compile_model(out)       # benches/model/iselp_model_tb.sv, for the sweeps
    misses, values, lines = [], {}, []
    # -- temperature: lock at t1, the code held, the response read at t2 (simulated and from the equations)
    try:
        runs = temp_runs(temp_folder)
    except MeasureError as error:
        runs = {}
        misses.append(f"temperature: {error}")
    sets = {}
    for key in [(c, t) for c in CORNERS for t in TEMPS]:
        try:
            if key not in runs:
                raise MeasureError(f"no model.params for {key[0]} at {key[1]:g} C in {temp_folder}")
            sets[key] = read_params(runs[key])
        except MeasureError as error:
            misses.append(f"temperature {key[0]} {key[1]:g} C: {error}")
    cal = parallel([(k, lambda k=k: run_harness(compiled, sets[k], out, f"temp_cal_{k[0]}_{k[1]:g}", ["+mode=cal"]))
                    for k in sets])
    codes = {}
    for k, r in cal.items():
        try:
            if isinstance(r, MeasureError):
                raise r
            codes[k] = lock(r[0], f"temp_cal_{k[0]}_{k[1]:g}")[0]
        except MeasureError as error:
            misses.append(f"temperature {k[0]} {k[1]:g} C, lock: {error}")
    jobs = []
    for (c, t1), code in codes.items():
        for t2 in TEMPS:
            if (c, t2) in sets:
                path = os.path.join(out, f"temp_{c}_{t2:g}.params")
                model_bench.write_parameters(path, sets[(c, t2)], [f"model bench at {c}, {t2:g} C"])
                jobs.append(((c, t1, t2), lambda c=c, t1=t1, t2=t2, code=code, path=path: model_bench.model_run(
                    out, tb, path, f"temp_{c}_lock{t1:g}_read{t2:g}", ["+mode=code", f"+code={code}"])[1]))
    sweeps = parallel(jobs)
    worst_check = 0.0
    rows = []
    for c in CORNERS:
        cells = []
        for t1 in TEMPS:
            if (c, t1) not in codes:
                cells.append("miss")
                continue
            read = []
            for t2 in TEMPS:
                r = sweeps.get((c, t1, t2))
                if r is None or isinstance(r, MeasureError):
                    read.append("miss")
                    if isinstance(r, MeasureError):
                        misses.append(f"temperature {c}: lock {t1:g} C, read {t2:g} C: {r}")
                    continue
                eq = lowpass(sets[(c, t2)], codes[(c, t1)])["fc_hz"]
                worst_check = max(worst_check, abs(eq / r["fc_hz"] - 1))
                read.append(f"**{r['fc_hz'] / 1e6:.3f}**" if t1 == t2 else f"{r['fc_hz'] / 1e6:.3f}")
                values[f"fc_{c}_lock{t1:g}_read{t2:g}_mhz"] = r["fc_hz"] / 1e6
            cells.append(f"{codes[(c, t1)]}: " + " / ".join(read))
        rows.append(f"| {c} | " + " | ".join(cells) + " |")
    drift_rows = []
    for c in CORNERS:
        cells = []
        for t1, t2 in ((TEMPS[0], TEMPS[-1]), (TEMPS[-1], TEMPS[0])):
            own, other = (values.get(f"fc_{c}_lock{t1:g}_read{t:g}_mhz") for t in (t1, t2))
            if own is None or other is None:
                cells.append("miss")
                continue
            values[f"drift_{c}_lock{t1:g}_read{t2:g}_pct"] = 100 * (other / own - 1)
            cells.append(f"{other:.3f} ({100 * (other / own - 1):+.1f}%)")
        trims = [values.get(f"fc_{c}_lock{t:g}_read{t:g}_mhz") for t in TEMPS]
        worst = max((abs(v - 1) for v in trims if v is not None), default=None)
        cells.append("miss" if worst is None else f"{100 * worst:.2f}")
        drift_rows.append(f"| {c} | " + " | ".join(cells) + " |")
    values["eq_against_sim_pct"] = 100 * worst_check
    if worst_check > CHECK_TOL:
        misses.append(f"the equations' fc departs from the simulated sweep's by {100 * worst_check:.2f}% "
                      f"(> {100 * CHECK_TOL:g}%): meas/model_records.py no longer follows model/iselp_model.sv")
    lines += ["Temperature: the model bench's sets at -40 / 27 / 85 C (`signoff sim ... model --at temp=-40,27,85`); "
              "locked at one temperature (the code), the response read at each with the code held "
              "(fc in MHz at -40 / 27 / 85 C, the locking temperature's in bold; benches/model/iselp_model_tb.sv +mode=code)", "",
              "| process (corner's supply) | locked at -40 C | locked at 27 C | locked at 85 C |", "|---|---|---|---|"] + rows
    lines += ["", f"The held code over the whole range: fc (MHz) read at the other end, against the lock's own; "
                  f"and the worst trimmed error over the three temperatures:", "",
              f"| process | locked at {TEMPS[0]:g} C, read at {TEMPS[-1]:g} C | locked at {TEMPS[-1]:g} C, read at {TEMPS[0]:g} C | "
              "worst trimmed error (%) |", "|---|---|---|---|"] + drift_rows
    lines += ["", f"The equations' cutoff (meas.model_records.lowpass) against the simulated sweeps': at most "
                  f"{100 * worst_check:.3f}% apart.", ""]
    # -- mismatch draws about each corner's set
    names = list(MISMATCH)
    z = np.random.default_rng(SEED).standard_normal((draws, len(names)))
    np.savetxt(os.path.join(out, "draws_z.txt"), z, header=" ".join(names))
    base = corner_sets()
    rows, share_rows, vos_rows = [], [], []
    with tempfile.TemporaryDirectory(prefix="iselp_draws_", dir=out) as tmp:
        for c in CORNERS:
            nominal = parallel([(("nom", 0.0), lambda: run_harness(compiled, base[c], out, f"draw_{c}_nominal", ["+mode=cal"]))]
                               + [(("vos_r", s), lambda s=s: run_harness(compiled, apply_draw(base[c], {"vos_r": s / MISMATCH["vos_r"][1]}),
                                                                        out, f"draw_{c}_vos_r_{1e3 * s:+g}mV", ["+mode=cal"]))
                                  for s in (-VOS_R_STEP, VOS_R_STEP)])
            got = parallel([(i, lambda i=i: run_harness(compiled, apply_draw(base[c], dict(zip(names, z[i]))), tmp,
                                                        f"{c}_{i}", ["+mode=cal"], keep_log=False)) for i in range(draws)])
            fc, ok, failed, rerr, codes_d = [], [], [], 0, []
            for i in range(draws):
                r = got[i]
                try:
                    if isinstance(r, MeasureError):
                        raise r
                    code, re_, _ = lock(r[0], f"{c}_{i}")
                    p = apply_draw(base[c], dict(zip(names, z[i])))
                    fc.append(lowpass(p, code)["fc_hz"])
                    ok.append(i)
                    codes_d.append(code)
                    rerr += re_
                except MeasureError as error:
                    failed.append(f"draw {i}: {error}")
            with open(os.path.join(out, f"draws_{c}.txt"), "w") as stream:
                stream.write("# draw code fc_hz\n")
                for i, code, f in zip(ok, codes_d, fc):
                    stream.write(f"{i} {code} {f:.9g}\n")
            if failed:
                misses.append(f"mismatch {c}: {len(failed)} of {draws} draws failed, the first: {failed[0]}")
            try:
                nom_vals = nominal[("nom", 0.0)]
                if isinstance(nom_vals, MeasureError):
                    raise nom_vals
                nom_code = lock(nom_vals[0], f"draw_{c}_nominal")[0]
                nom_fc = lowpass(base[c], nom_code)["fc_hz"]
                st = spread(fc)
                sh, rest = shares(z[ok], np.array(fc) / FC_HZ - 1)
                order = sorted(range(len(names)), key=lambda k: -sh[k])
                rows.append(f"| {c} | {nom_code}, {nom_fc / 1e6:.4f} | {len(fc)} | {min(codes_d)} to {max(codes_d)} | "
                            f"{st['mean'] / 1e6:.4f} | {100 * st['sigma'] / st['mean']:.2f} | "
                            f"{st['min'] / 1e6:.3f} to {st['max'] / 1e6:.3f} | {st['worst'] / 1e6:.3f} (draw {ok[st['worst_index']]}) | "
                            f"{100 * st['outside']:.1f}% | {rerr} |")
                share_rows.append(f"| {c} | " + " | ".join(f"{100 * sh[k]:.1f}" for k in range(len(names)))
                                  + f" | {100 * rest:.1f} | {names[order[0]]} |")
                values.update({f"mm_{c}_mean_mhz": st["mean"] / 1e6, f"mm_{c}_sigma_pct": 100 * st["sigma"] / st["mean"],
                               f"mm_{c}_outside_pct": 100 * st["outside"], f"mm_{c}_worst_mhz": st["worst"] / 1e6,
                               f"nominal_{c}_fc_mhz": nom_fc / 1e6})
                cells = []
                for s in (-VOS_R_STEP, VOS_R_STEP):
                    r = nominal[("vos_r", s)]
                    if isinstance(r, MeasureError):
                        cells.append("miss")
                        misses.append(f"{c} vos_r {1e3 * s:+g} mV: {r}")
                        continue
                    code = lock(r[0], "vos_r")[0]
                    f2 = lowpass(apply_draw(base[c], {"vos_r": s / MISMATCH["vos_r"][1]}), code)["fc_hz"]
                    cells.append(f"{code}, {f2 / 1e6:.4f} ({100 * (f2 / nom_fc - 1):+.2f}%)")
                vos_rows.append(f"| {c} | {nom_code}, {nom_fc / 1e6:.4f} | " + " | ".join(cells) + " |")
            except MeasureError as error:
                misses.append(f"mismatch {c}: {error}")
                rows.append(f"| {c} | miss | | | | | | | | |")
    lines += [f"Mismatch: {draws} draws (numpy default_rng, seed {SEED}, the same draws at each corner) about each "
              "corner's set (tests/cases/model/), the trimmed cutoff from the model's equations at the held code:", "",
              "| term | law | sigma | source |", "|---|---|---|---|"]
    lines += [f"| {n} | {law} | {sigma * 1e3:.2f} mV | {src} |" if law == "add" else f"| {n} | {law} | {100 * sigma:.3f}% | {src} |"
              for n, (law, sigma, src) in MISMATCH.items()]
    lines += ["", "| corner's set | no mismatch: code, fc (MHz) | draws | held codes | mean fc (MHz) | sigma (%) | range (MHz) | "
              "worst (MHz) | outside 0.95..1.05 MHz | range_err |", "|---|---|---|---|---|---|---|---|---|---|"] + rows
    lines += ["", "Each term's share of the trimmed cutoff's variance (%, linear fit over the draws; the rest: the code "
              "step and what is not linear):", "",
              "| corner's set | " + " | ".join(names) + " | rest | largest |", "|---|" + "---|" * (len(names) + 2)] + share_rows
    lines += ["", f"The replica's offset alone (chopped), {1e3 * VOS_R_STEP:g} mV either sign, no other mismatch: code, fc (MHz):", "",
              f"| corner's set | 0 mV | {-1e3 * VOS_R_STEP:g} mV | +{1e3 * VOS_R_STEP:g} mV |", "|---|---|---|---|"] + vos_rows
    return finish(out, "cal", lines, values, misses)


def finish(out, name, lines, values, misses):
    """Write summary.md and values.txt, print the summary; the exit status (1 if anything missed)."""
    text = [f"# Records from the model: {name}", ""] + lines + [""]
    text += ["Misses:", ""] + [f"- {m}" for m in misses] if misses else ["Misses: none"]
    Path(out, "summary.md").write_text("\n".join(text) + "\n")
    Path(out, "values.txt").write_text("".join(f"{k} = {v:.6g}\n" for k, v in values.items()))
    print("\n".join(text))
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model_records", description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("thd", "cal", "spectrum"))
    parser.add_argument("--out", required=True, help="the record's folder (emptied first)")
    parser.add_argument("--temp", help="cal: the folder of the model bench's run over temperature")
    parser.add_argument("--draws", type=int, default=DRAWS, help=f"cal: mismatch draws a corner ({DRAWS})")
    args = parser.parse_args(argv)
    if args.record == "cal" and not args.temp:
        parser.error("cal needs --temp")
    args.out = os.path.abspath(args.out)
    args.temp = args.temp and os.path.abspath(args.temp)
    shutil.rmtree(args.out, ignore_errors=True)
    os.makedirs(args.out)
    try:
        if args.record == "thd":
            return record_thd(args.out)
        if args.record == "spectrum":
            return record_spectrum(args.out)
        return record_cal(args.out, args.temp, args.draws)
    except MeasureError as error:
        print(f"error: model records, {args.record}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
