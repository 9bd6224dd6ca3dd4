"""The model bench: block simulations at one corner, the real-number model's parameters fitted
from them, the model run with the logic, and its cutoff against the drawn core's.

A command bench (signoff/iselp.toml, bench model): signoff gives the corner's header and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR). Steps:

  1  benches/model/blocks.sp (ngspice): the ota and its cmfb on the bias chain at codes 0, 16,
     32, 48 and 63; the pair's DC transfer; the replica integrating with its comparator on the
     plates; the ladder's taps; one MIM unit. benches/model/bias_tran.sp: the bias chain's steps,
     with the drawn core on it.
  2  The parameters (meas.model_fit): Gm(code) = gm_unit * (n0 + code - dac_curv * code^2) by
     least squares over the five codes, or over those below the otas' Gm peak where the top codes
     lie past it (ff, 85 C; dac_top_code, the law's last code); gmb_ratio, fp, A0 and the ota's pin capacitances interpolated at the code
     where the model locks; C1 and C2 from the core's netlist (its MIM units, each the simulated
     unit's capacitance, and its wiring) plus the ota's output, the pairs' inputs and, on vout,
     the PGA's 100 fF a side; C_R (integrating and held) and the replica's Gm from the replica's
     own simulation.
  3  The model (Icarus: benches/model/iselp_model_tb.sv, model/iselp_model.sv, rtl/iselp_cal.sv)
     calibrates itself; the parameters are taken again at the code where it locks, and it runs
     again: its held code, its response at that code, and its response at NOMINAL_CODE.
  4  benches/model/core_ac.sp (ngspice): the drawn core's response at the model's held code.

Figures (`name = value` for signoff):
  fc_err_pct     |fc of the model / fc of the transistor core - 1| at the same code, %
  trim_err_pct   |fc of the model after its own calibration - 1 MHz|, %
  untrimmed_pct  fc of the model at NOMINAL_CODE against 1 MHz, % (the spread before calibration)
and the parameters and both cutoffs. The parameter file is left in the run folder (model.params).
Exits non-zero when a simulation or a figure fails.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, bench_post, logic, model_fit, response, wrdata
from .main_bench import need, run, values

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ["spice/iselp_bias.spice", "spice/iselp_replica.spice"]
CODES = (0, 16, 32, 48, 63)          # the codes of blocks.sp's ota runs
MID_CODE = 32                        # blocks.sp's other runs
NOMINAL_CODE = 19                    # a fixed code next to the typical corner's held code: the
                                     # cutoff "before calibration"
C_PGA = 100e-15                      # the PGA's input, a side (fixture and core_ac.sp)
T_CMP = 5e-9                         # the comparator's decision time: an estimate (its decision
                                     # lands within one clock, which is all the logic needs)
MODEL_SOURCES = ["model/iselp_model.sv", "rtl/iselp_cal.sv"]  # with a harness of benches/model/
# the model's parameters (model/iselp_model.sv reads the same names), in the files' order
NAMES = ("gm_unit", "n0", "dac_curv", "gmb_ratio", "vl", "a0", "fp", "c1", "c2", "c_r", "c_rh", "gmr_ratio", "r_ladder",
         "vs_per_vref", "vos_r", "vos_cmp", "t_cmp", "tau_bias", "tau_start")
_POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def compose(title, bench, params=""):
    """A deck: signoff's header and cells, the bias chain and the replica, the bench's lines."""
    parts = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    parts += [f'.include "{ROOT / path}"' for path in CIRCUIT]
    parts.append(params)
    parts.append((ROOT / bench).read_text())
    return "\n".join(parts + [".end", ""])


def code_params(code):
    """The .param line of a code's bits c5..c0."""
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} lies outside 0..63")
    return ".param " + " ".join(f"c{k}={(code >> k) & 1}" for k in range(5, -1, -1))


def ota_at_code(folder, code):
    """{gm_a, gm_b, fp, go, c_in_a, c_in_b, c_out} of the ota at one code of blocks.sp."""
    f, (i_out_a, i_in_a) = wrdata.read(os.path.join(folder, f"ota_a_{code}.dat"), 2, complex_values=True)
    gm_a, fp = model_fit.transconductance(f, i_out_a)
    fb, (i_out_b, i_in_b) = wrdata.read(os.path.join(folder, f"ota_b_{code}.dat"), 2, complex_values=True)
    gm_b, _ = model_fit.transconductance(fb, i_out_b)
    fo, (i_probe,) = wrdata.read(os.path.join(folder, f"ota_o_{code}.dat"), 1, complex_values=True)
    go, c_out = model_fit.output_admittance(fo, i_probe)
    return {"gm_a": gm_a, "gm_b": gm_b, "fp": fp, "go": go, "c_out": c_out,
            "c_in_a": model_fit.capacitance(f, i_in_a), "c_in_b": model_fit.capacitance(fb, i_in_b)}


def interpolate(table, code, key):
    """A figure of the ota table ({code: figures}) interpolated linearly at `code`."""
    codes = sorted(table)
    return float(np.interp(code, codes, [table[c][key] for c in codes]))


def blocks(folder, log_text, netlist_text):
    """Everything that the parameters need, from blocks.sp's files and log and the netlist."""
    table = {code: ota_at_code(folder, code) for code in CODES}
    law_codes, law_gm = model_fit.rising(CODES, [table[c]["gm_a"] for c in CODES])
    gm_unit, n0, dac_curv, dac_resid = model_fit.dac_law(law_codes, law_gm)
    v, (i,) = wrdata.read(os.path.join(folder, "ota_dc.dat"), 1)
    vl, _, vl_resid = model_fit.linear_range(v, i)
    f, (i_gm,) = wrdata.read(os.path.join(folder, "rep_gm.dat"), 1, complex_values=True)
    gm_r = abs(i_gm[0])
    f, (i_y,) = wrdata.read(os.path.join(folder, "rep_y.dat"), 1, complex_values=True)
    c_r = model_fit.capacitance(f, -i_y)
    f, (i_yh,) = wrdata.read(os.path.join(folder, "rep_yh.dat"), 1, complex_values=True)
    c_rh = model_fit.capacitance(f, -i_yh)
    f, (i_mim,) = wrdata.read(os.path.join(folder, "mim.dat"), 1, complex_values=True)
    c_unit = model_fit.capacitance(f, -i_mim)
    vref, vs, vth = need(values(log_text), ["lad_vref", "lad_vs", "lad_vth"], "blocks.sp")
    if not (vs > 0 and vth > vs and vref > 0):
        raise MeasureError(f"the ladder's taps are out of order: Vs {vs:g} V, Vth {vth:g} V")
    mims, caps = model_fit.passive_caps(model_fit.subcircuit(netlist_text, "iselp_core"))
    size = model_fit.unit_size(mims, "v1p", "v1n")
    c1_pass, n1 = model_fit.node_pair(mims, caps, "v1p", "v1n", size, c_unit)
    c2_pass, n2 = model_fit.node_pair(mims, caps, "voutp", "voutn", size, c_unit)
    mid = table[MID_CODE]
    return {"table": table, "gm_unit": gm_unit, "n0": n0, "dac_curv": dac_curv, "dac_resid": dac_resid, "dac_top": law_codes[-1], "vl": vl, "vl_resid": vl_resid,
            "gmr_ratio": gm_r / (mid["gm_a"] + mid["gm_b"]), "c_r": c_r, "c_rh": c_rh, "c_unit": c_unit,
            "r_ladder": vth / vs, "vs_per_vref": vs / vref,
            "c1_pass": c1_pass, "c2_pass": c2_pass, "units_c1": n1, "units_c2": n2}


def parameters(got, code):
    """The model's parameter set, the ota's figures taken at `code`."""
    at = {key: interpolate(got["table"], code, key) for key in ("gm_a", "gm_b", "fp", "go", "c_out", "c_in_a", "c_in_b")}
    return {
        "gm_unit": got["gm_unit"], "n0": got["n0"], "dac_curv": got["dac_curv"], "gmb_ratio": at["gm_b"] / at["gm_a"], "vl": got["vl"],
        "a0": at["gm_a"] / at["go"], "fp": at["fp"],
        "c1": got["c1_pass"] + at["c_out"] + at["c_in_a"],
        "c2": got["c2_pass"] + at["c_out"] + 2 * at["c_in_b"] + C_PGA / 2,
        "c_r": got["c_r"], "c_rh": got["c_rh"], "gmr_ratio": got["gmr_ratio"], "r_ladder": got["r_ladder"],
        "vs_per_vref": got["vs_per_vref"], "vos_r": 0.0, "vos_cmp": 0.0, "t_cmp": T_CMP,
        "tau_bias": got["tau_bias"], "tau_start": got["tau_start"]}


def write_parameters(path, params, header):
    """A parameter file: HEADER as # comments, then `name = value` in NAMES' order."""
    if set(params) != set(NAMES):
        raise MeasureError(f"the parameter set differs from the model's names: {sorted(set(params) ^ set(NAMES))}")
    with open(path, "w") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        for key in NAMES:
            stream.write(f"{key} = {params[key]:.9g}\n")


def read_params(path):
    """{name: value} of a model parameter file (`name = value` lines, # comments); MeasureError if
    it cannot be read, a line is garbled, or a name is unknown, missing or twice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    params = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise MeasureError(f"{path}: garbled line: {line!r}")
        name, value = m.groups()
        if name not in NAMES:
            raise MeasureError(f"{path}: unknown parameter {name}")
        if name in params:
            raise MeasureError(f"{path}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {value!r}") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [n for n in NAMES if n not in params]
    if missing:
        raise MeasureError(f"{path}: parameters missing: {', '.join(missing)}")
    return params


def compile_model(folder, harness="iselp_model_tb"):
    """Build a harness of the model (benches/model/HARNESS.sv, top module HARNESS) with the model
    and the logic, Icarus, into FOLDER; the path of the compiled file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found on PATH")
    out = os.path.join(folder, f"{harness}.vvp")
    libs = [arg for f in logic.KIT_FILES for arg in ("-l", str(f))]
    sources = [ROOT / "benches" / "model" / f"{harness}.sv", *[ROOT / s for s in MODEL_SOURCES]]
    cmd = ["iverilog", *logic.IVFLAGS, "-s", harness, "-o", out, *map(str, sources), *libs]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(out):
        raise MeasureError(f"iverilog failed on {harness}:\n{done.stderr}")
    return out


def model_run(folder, compiled, params_path, name, args):
    """Run the model's harness; (log's values, response figures)."""
    cmd = ["vvp", "-n", compiled, f"+model_params={params_path}", f"+vcm={os.environ.get('SIGNOFF_VCM', '0.6')}",
           f"+vref={2 * float(os.environ.get('SIGNOFF_VCM', '0.6'))}", f"+vdd={os.environ.get('SIGNOFF_VDD', '1.8')}", *args]
    done = subprocess.run(cmd, capture_output=True, text=True, cwd=folder, timeout=1800)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(text)
    return response_of(text, name, done.returncode)


def response_of(text, name, returncode=0):
    """(values, {fc_hz, f0_hz, q, h0_db}) of a harness log; MeasureError unless it ran to `done`."""
    lines = text.splitlines()
    if returncode != 0 or "done" not in lines or re.search(r"^(error|FATAL|ERROR)", text, re.M):
        raise MeasureError(f"the model's run {name} failed: {(text.strip().splitlines() or ['no output'])[-1]}")
    points = _POINT.findall(text)
    try:
        f = np.array([float(p[0]) for p in points])
        h = np.array([float(p[1]) + 1j * float(p[2]) for p in points])
    except ValueError:
        raise MeasureError(f"the model's run {name} printed a garbled point") from None
    return values(text), response.lowpass(f, h)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        netlist_text = stream.read()
    mims, _ = model_fit.passive_caps(model_fit.subcircuit(netlist_text, "iselp_core"))
    w, l = model_fit.unit_size(mims, "v1p", "v1n")
    log = run("blocks", compose(f"model bench, blocks at {corner}", "benches/model/blocks.sp",
                                f".param mim_w={w:g} mim_l={l:g}"), folder)
    got = blocks(folder, log, netlist_text)
    run("bias_tran", compose(f"model bench, bias steps at {corner}", "benches/model/bias_tran.sp"), folder)
    t, (i_tail,) = wrdata.read(os.path.join(folder, "bias_tran.dat"), 1)
    got["tau_start"] = model_fit.settling_tau(t, np.abs(i_tail), 1e-6, 12e-6)
    got["tau_bias"] = model_fit.settling_tau(t, np.abs(i_tail), 12e-6, 24e-6)
    compiled = compile_model(folder)
    header = [f"the real-number model's parameters at corner {corner or '(none)'}, written by meas/model_bench.py",
              "from the block simulations of benches/model/blocks.sp (signoff bench model)"]
    path = os.path.join(folder, "model.params")
    # first pass at the mid code, then again at the code where the model locks
    write_parameters(path, parameters(got, MID_CODE), header)
    found, _ = model_run(folder, compiled, path, "model_cal_1", ["+mode=cal"])
    (code1,) = need(found, ["lock_code"], "the model's first calibration")
    params = parameters(got, int(code1))
    write_parameters(path, params, header)
    found, trimmed = model_run(folder, compiled, path, "model_cal", ["+mode=cal"])
    code, t_lock, rerr = need(found, ["lock_code", "t_lock_us", "range_err"], "the model's calibration")
    _, nominal = model_run(folder, compiled, path, "model_nominal", ["+mode=code", f"+code={NOMINAL_CODE}"])
    run("core_ac", compose(f"model bench, core at code {int(code)} at {corner}", "benches/model/core_ac.sp",
                           code_params(int(code))), folder)
    core = bench_post.response_figures(folder)
    fc_model, fc_core = trimmed["fc_hz"] / 1e6, core["fc_mhz"]
    figures = {
        "fc_err_pct": 100 * abs(fc_model / fc_core - 1), "trim_err_pct": 100 * abs(fc_model - 1.0),
        "untrimmed_pct": 100 * (nominal["fc_hz"] / 1e6 - 1.0),
        "code": code, "code_first_pass": code1, "range_err": rerr, "t_lock_us": t_lock,
        "fc_model_mhz": fc_model, "fc_core_mhz": fc_core, "q_model": trimmed["q"], "q_core": core["q"],
        "fc_nominal_mhz": nominal["fc_hz"] / 1e6,
        "gm_unit_ns": params["gm_unit"] * 1e9, "n0": params["n0"], "dac_resid_pct": 100 * got["dac_resid"],
        "dac_top_code": got["dac_top"],
        "dac_curv": params["dac_curv"],
        "gm_a_us": params["gm_unit"] * (params["n0"] + code - params["dac_curv"] * code ** 2) * 1e6, "gmb_ratio": params["gmb_ratio"],
        "vl_mv": params["vl"] * 1e3, "vl_resid_pct": 100 * got["vl_resid"], "a0_db": 20 * math.log10(params["a0"]),
        "fp_mhz": params["fp"] / 1e6, "c1_pf": params["c1"] * 1e12, "c2_pf": params["c2"] * 1e12,
        "c_r_pf": params["c_r"] * 1e12, "c_rh_pf": params["c_rh"] * 1e12,
        "c_out_ota_ff": interpolate(got["table"], code, "c_out") * 1e15,
        "c_in_a_ff": interpolate(got["table"], code, "c_in_a") * 1e15,
        "c_in_b_ff": interpolate(got["table"], code, "c_in_b") * 1e15,
        "c1_pass_pf": got["c1_pass"] * 1e12, "c2_pass_pf": got["c2_pass"] * 1e12, "c_unit_ff": got["c_unit"] * 1e15, "units_c1": got["units_c1"],
        "units_c2": got["units_c2"], "gmr_ratio": params["gmr_ratio"], "r_ladder": params["r_ladder"],
        "tau_start_us": params["tau_start"] * 1e6, "tau_bias_us": params["tau_bias"] * 1e6}
    return figures


if __name__ == "__main__":
    try:
        result = main()
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
