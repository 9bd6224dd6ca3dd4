"""The calibration logic around the real-number model: its sign-off bench and the reset tests.

`python3 -m meas.rtl` runs, through meas.logic.run_bench (Icarus), the runs of RUNS, two at a time:
    bench  benches/rtl/iselp_rtl_tb.sv at the typical corner's parameters, every case (cold start,
           warm wake, cal, en dropped in a search, comparator offset), and its cold start alone
           at the two DAC-limit sets (the search must end at 63 and at 0 with range_err high)
    reset  tests/logic/tb_reset.sv (the logic alone, a long random run),
           tests/logic/tb_reset_off.sv (the logic alone, en low from power-up through a pulse
           on rst_n) and benches/rtl/iselp_reset_tb.sv (the IP's pins around the model: code,
           locked, range_err known, voutp and voutn numbers)
and prints two figures for signoff's rows logic_bench and logic_reset:
    failures = N    the bench runs' failures, and the reset tests' failures other than unknown
                    outputs (so that none is lost)
    x_outputs = M   unknown outputs after reset: the reset tests' and the bench runs'
Each run's own counts go to stderr. A bench that cannot run (a missing tool or file, a compile
error, a missing or garbled RESULT line, a garbled parameter file) prints no figure and exits 1.

The DAC-limit sets are derived at each run from the typical corner's (tests/cases/model/
iselp_tt.params) by the overrides beside it (dac_top.override, dac_bottom.override): lines
`name *= k` scale the base's value, `name = v` replace it, so that the sets follow the base file
as the model bench rewrites it or the model gains parameters.
"""

import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasureError
from .logic import LOGIC, ROOT, RTL, parse_result, run_bench

BENCHES = ROOT / "benches" / "rtl"
MODEL = ROOT / "model" / "iselp_model.sv"
CASES = ROOT / "tests" / "cases" / "model"
TT = CASES / "iselp_tt.params"
DAC_TOP = CASES / "dac_top.override"        # the lock beyond code 63
DAC_BOTTOM = CASES / "dac_bottom.override"  # the lock below code 0
JOBS = 2                                     # cores

# run label -> (kind, bench, folder, sources, plusargs, parameters: () or (base, override or None))
RUNS = {
    "rtl_tt": ("bench", "iselp_rtl_tb", BENCHES, (MODEL, RTL), ("+cases=all",), (TT, None)),
    "rtl_dac_top": ("bench", "iselp_rtl_tb", BENCHES, (MODEL, RTL), ("+cases=cold", "+limit=63"), (TT, DAC_TOP)),
    "rtl_dac_bottom": ("bench", "iselp_rtl_tb", BENCHES, (MODEL, RTL), ("+cases=cold", "+limit=0"), (TT, DAC_BOTTOM)),
    "reset_ip": ("reset", "iselp_reset_tb", BENCHES, (MODEL, RTL), (), (TT, None)),
    "reset_logic": ("reset", "tb_reset", LOGIC, (RTL,), (), ()),
    "reset_off": ("reset", "tb_reset_off", LOGIC, (RTL,), (), ()),
}

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*(\*?=)\s*(\S+)\s*$")


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {text!r}") from None


def derive_params(base, override):
    """The text of the parameter file BASE (text) with the lines of OVERRIDE (text) applied:
    `name *= k` scales the base's value, `name = v` replaces it. A garbled line, a name that the
    base lacks or an override given twice raises MeasureError."""
    changes = {}
    for line in override.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _LINE.match(line)
        if m is None:
            raise MeasureError(f"override: garbled line: {line!r}")
        name, op, value = m.groups()
        if name in changes:
            raise MeasureError(f"override: {name} given twice")
        changes[name] = (op, _number(value, f"override {name}"))
    out, done = [], set()
    for line in base.splitlines():
        m = _LINE.match(line)
        if line.lstrip().startswith("#") or m is None or m.group(2) != "=" or m.group(1) not in changes:
            out.append(line)
            continue
        name = m.group(1)
        if name in done:
            raise MeasureError(f"base: {name} given twice")
        op, k = changes[name]
        value = _number(m.group(3), f"base {name}") * k if op == "*=" else k
        out.append(f"{name} = {value!r}")
        done.add(name)
    missing = set(changes) - done
    if missing:
        raise MeasureError(f"override: not in the base file: {sorted(missing)}")
    return "\n".join(out) + "\n"


def check_inputs():
    """Every run's bench, sources and parameter files exist (before any run starts)."""
    for label, (_, name, folder, sources, _, params) in RUNS.items():
        for f in (Path(folder) / f"{name}.sv", *sources, *(p for p in params if p is not None)):
            if not Path(f).is_file():
                raise MeasureError(f"{label}: missing {f}")


def params_file(label, tmp):
    """The parameter file of a run: its base, or its base with its override applied (written
    in TMP); None for a run without the model."""
    params = RUNS[label][5]
    if not params:
        return None
    base, override = params
    if override is None:
        return Path(base)
    path = Path(tmp) / f"{label}.params"
    text = derive_params(Path(base).read_text(), Path(override).read_text())
    path.write_text(f"# {base.name} with {override.name} applied (meas/rtl.py)\n" + text)
    return path


def run_one(label, tmp):
    """(failures, x_outputs) of one run of RUNS; MeasureError when it cannot run."""
    _, name, folder, sources, plusargs, _ = RUNS[label]
    try:
        params = params_file(label, tmp)
        if params is not None:
            plusargs = tuple(plusargs) + (f"+model_params={params}",)
        return parse_result(run_bench(name, sources, folder, plusargs))
    except (MeasureError, OSError) as err:
        raise MeasureError(f"{label}: {err}") from err


def figures(results):
    """The two figures from {label: (failures, x_outputs)} of every run of RUNS."""
    if set(results) != set(RUNS):
        raise MeasureError(f"runs missing: {sorted(set(RUNS) - set(results))}")
    failures = x_outputs = 0
    for label, (fail, x) in results.items():
        if x > fail:
            raise MeasureError(f"{label}: {x} unknown outputs but {fail} failures")
        x_outputs += x
        failures += fail if RUNS[label][0] == "bench" else fail - x
    return failures, x_outputs


def main():
    """Print `failures = N` and `x_outputs = M`; exit 1 if a run cannot run."""
    try:
        check_inputs()
        with tempfile.TemporaryDirectory(prefix="iselp_rtl_") as tmp:
            pool = ThreadPoolExecutor(max_workers=JOBS)
            try:
                results = dict(zip(RUNS, pool.map(lambda label: run_one(label, tmp), RUNS)))
            finally:  # a run that cannot run: the runs not started yet are dropped
                pool.shutdown(wait=True, cancel_futures=True)
        failures, x_outputs = figures(results)
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for label, (fail, x) in results.items():
        print(f"{label}: RESULT failures={fail} x_outputs={x}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
