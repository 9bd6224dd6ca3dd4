"""The main bench (and noise, which shares it): the whole circuit calibrated by its logic, then
its response and noise at the code that the logic holds.

Icarus runs once per ngspice process, so the logic exists only in a run's first analysis
(spice/iselp_cal_cosim.spice). The bench is therefore two plain ngspice runs at the corner and
mismatch sample that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, in $SIGNOFF_DIR):

  run 1  benches/main_cal.sp   the calibration transient with the logic in d_cosim:
                               t_lock_us, code, range_err, the bias node and output offset, and
                               the traced search (each decision against the plates, WR-1)
  run 2  benches/main_resp.sp  the logic's held-state model at that code: the code that reaches
                               the DAC, the same two nodes, .ac (resp.dat) and .noise

Run 2 is taken at the held code only if the DAC sees that code and the two nodes agree with run
1's (the same circuit, the same mismatch draw); otherwise the bench fails (design review DR-13).
It prints `name = value` lines for signoff, and exits non-zero when a run or a figure fails.

Three settings serve the recorded make targets (docs/records.md), never CI: ISELP_LOGIC names
another compiled model of the logic (a path under the project, such as the search with its
settle window doubled), ISELP_CAL_END_US moves run 1's end (28 us) for such a slower search, and
ISELP_RESP_TEMP takes run 2 at another temperature (C), for the held code's drift.
"""

import os
import re
import subprocess
import sys

from . import MeasureError, bench_post, noise, trace, wrdata

CIRCUIT = ["spice/iselp.spice", "spice/iselp_bias.spice", "spice/iselp_core.spice", "spice/iselp_replica.spice"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such (vector|command)|undefined parameter|unable to open|mismatched|failed to|"
                   r"is not a valid|too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I | re.M)
# Agreement of run 2 with run 1 at the same code: the bias node in volts, the output offset in mV.
BIAS_TOLERANCE_V = 1e-3
# Run 2's operating point starts from run 1's bias chain (the reference's core, the DAC's master and
# the tails' gate): the reference also has a zero-current operating point, which .op can find
# (seen at ss_cold); the check below still holds run 2 to run 1's state.
NODESET = (".nodeset v(x1.xbch.xbias.ng)={ng:.6g} v(x1.xbch.xbias.pg)={pg:.6g} v(x1.xbch.iref)={iref:.6g} "
           "v(x1.bias)={bias:.6g}")
OFFSET_TOLERANCE_MV = 0.5
# the compiled logic as spice/iselp_cal_cosim.spice names it
VVP_TOKEN = "$ROOT/build/iselp_cal_cosim.vvp"


def values(text):
    """{name: float} of the log's `name = number` lines (the last one of each name)."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def link_logic(text, root, folder):
    """The logic's model text with its compiled file named ./logic.vvp, a link in the run's folder
    to build/iselp_cal_cosim.vvp (or to ISELP_LOGIC, a path under the project). ngspice lowers the
    case of the d_cosim model's sim_args, so the project's own path, which may hold capitals, never
    goes into the deck. A text that names no compiled file is returned as it is."""
    if VVP_TOKEN not in text:
        return text
    target = os.path.join(root, os.environ.get("ISELP_LOGIC") or "build/iselp_cal_cosim.vvp")
    if not os.path.isfile(target):
        raise MeasureError(f"the logic's compiled model {target} is missing (make logic)")
    link = os.path.join(folder, "logic.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(target, link)
    return text.replace(VVP_TOKEN, "./logic.vvp")


def compose(title, logic, bench, root, folder, params=""):
    """A deck: signoff's header and cells, the circuit, the logic's model (its compiled file
    linked into the run's FOLDER), the fixture and the bench's own lines."""
    parts = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    parts += [f'.include "{os.path.join(root, path)}"' for path in CIRCUIT]
    with open(os.path.join(root, logic)) as stream:
        text = stream.read()
    parts.append(link_logic(text, root, folder))
    parts += [f'.include "{os.path.join(root, "benches/fixture.spice")}"', params]
    with open(os.path.join(root, bench)) as stream:
        text = stream.read()
    if os.environ.get("ISELP_CAL_END_US") and bench == "benches/main_cal.sp":
        end = float(os.environ["ISELP_CAL_END_US"])
        if text.count(".tran 2n 28u") != 1 or "at=27.9u" not in text:
            raise MeasureError("ISELP_CAL_END_US: benches/main_cal.sp no longer ends at 28 us")
        text = text.replace("at=27.9u", f"at={end - 0.1:g}u").replace(".tran 2n 28u", f".tran 2n {end:g}u")
    parts.append(text)
    return "\n".join(parts + [".end", ""])


def run(name, deck, folder):
    """Run a deck in the run's folder; the log's text, or MeasureError on any ngspice error."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    errors = [match.group(0) for match in ERROR.finditer(text)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice {name}: exit code {done.returncode}, {errors[:2]}; see {name}.log")
    return text


def need(found, names, run_name):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{run_name} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def check_same_circuit(first, second, same_temperature=True):
    """Fail unless run 2 reproduces run 1 at the held code (DR-13): the same code at the DAC, and,
    at the same temperature, the same bias node and output offset."""
    code, bias, offset = first
    code_dac, bias2, offset2 = second
    if code_dac != code:
        raise MeasureError(f"the response would be taken at code {code_dac:g}, not at the held code {code:g}")
    if same_temperature and (abs(bias2 - bias) > BIAS_TOLERANCE_V or abs(offset2 - offset) > OFFSET_TOLERANCE_MV):
        raise MeasureError(f"run 2 is not run 1's circuit at the held code: bias {bias2:.4f} V against {bias:.4f} V, "
                           f"offset {offset2:.3f} mV against {offset:.3f} mV")


def main():
    folder, root = os.environ["SIGNOFF_DIR"], os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    cal = values(run("cal", compose(f"main run 1 at {corner}", "spice/iselp_cal_cosim.spice", "benches/main_cal.sp", root, folder),
                     folder))
    t_lock, code, rerr, bias, offset = need(cal, ["t_lock_us", "code", "range_err", "held_bias_v", "held_offset_mv"], "run 1")
    t, (plates, cmp_clk, cmp) = wrdata.read(os.path.join(folder, "trace.dat"), 3)
    searched = trace.decisions(t, plates, cmp_clk, cmp, level=max(cmp_clk) / 2)
    ng, pg, iref = need(cal, ["held_ng_v", "held_pg_v", "held_iref_v"], "run 1")
    params = f".param held_code={int(code)} held_rerr={int(rerr)}\n" + NODESET.format(ng=ng, pg=pg, iref=iref, bias=bias)
    if os.environ.get("ISELP_RESP_TEMP"):
        params += f"\n.temp {float(os.environ['ISELP_RESP_TEMP']):g}"
    resp = values(run("resp", compose(f"main run 2 at {corner}", "spice/iselp_cal_held.spice", "benches/main_resp.sp", root, folder,
                                      params), folder))
    code_dac, bias2, offset2 = need(resp, ["code_dac", "resp_bias_v", "resp_offset_mv"], "run 2")
    check_same_circuit((code, bias, offset), (code_dac, bias2, offset2), not os.environ.get("ISELP_RESP_TEMP"))
    # codes left between the lock and the nearer end of the DAC's range (design review DR-6)
    figures = {"t_lock_us": t_lock, "code": code, "range_err": rerr, "spare_lsb": min(code, 63 - code)}
    figures |= trace.figures(searched)
    figures |= bench_post.response_figures(folder)
    f, (density,) = wrdata.read(os.path.join(folder, "noise.dat"), 1)
    figures["vn_uvrms"] = noise.integrated_rms(f, density) * 1e6
    with open(os.path.join(folder, "noise_total.txt")) as stream:
        _, contributors = noise.shares(stream.read())
    return figures, contributors, searched


if __name__ == "__main__":
    try:
        result, largest, searched = main()
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: main: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print("traced search (each decision: time, plates, cmp, verdict):")
    for fire, volts, decision, verdict in searched:
        print(f"  {fire * 1e6:8.3f} us  {volts * 1e3:+9.3f} mV  cmp {decision}  {verdict}")
    print("largest noise contributors (share of the input-referred power, 1 kHz to 1 MHz):")
    for device, share in largest[:8]:
        print(f"  {100 * share:5.1f} %  {device}")
