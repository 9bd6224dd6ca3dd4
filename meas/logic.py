"""The calibration logic's self-checking Icarus benches (tests/logic/), run for tests and rows.

Each bench ends with the line
    RESULT failures=N x_outputs=M
run_bench compiles one with iverilog -g2012 (the kit's clock gate from the kit's functional
Verilog model) and runs it with vvp; parse_result reads that line. A missing tool, a missing
file, a compile error or a missing or garbled RESULT line raises MeasureError. run_bench also
serves the benches around the real-number model (benches/rtl/, run by meas/rtl.py): another
folder, the model's sources and plusargs.

As a command (`python3 -m meas.logic`), it runs the benches of the cases of the second review of
the plan and prints their failure counts for signoff's rows (docs/review.md, SR-1 and SR-2):
    abort_failures  SR-1, tb_abort: en dropped at every clock of a search
    pulse_failures  SR-2, tb_pulse and tb_warm: 40 ns en pulses between clock edges, and clk
                    stopped (low, high) through power-down
Each figure is the sum of its benches' failures and unknown outputs.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "iselp_cal.sv"
WRAPPER = ROOT / "benches" / "cosim" / "iselp_cal_cosim.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_FILES = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
IVFLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY="]
# row figure -> its benches
CASES = {"abort_failures": ("tb_abort",), "pulse_failures": ("tb_pulse", "tb_warm")}

_RESULT = re.compile(r"^RESULT failures=(\d+) x_outputs=(\d+)\b", re.M)


def parse_result(log):
    """(failures, x_outputs) from a bench's log; MeasureError if the line is missing or twice."""
    found = _RESULT.findall(log)
    if len(found) != 1:
        raise MeasureError(f"expected one RESULT line, found {len(found)}")
    return int(found[0][0]), int(found[0][1])


def run_bench(name, sources=(RTL,), folder=LOGIC, plusargs=()):
    """Compile FOLDER/NAME.sv (top module NAME) with SOURCES and run it with vvp and PLUSARGS;
    returns the log. The bench's folder is on the include path."""
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found on PATH")
    for f in KIT_FILES + [folder / f"{name}.sv"] + list(sources):
        if not Path(f).is_file():
            raise MeasureError(f"missing {f}")
    libs = [arg for f in KIT_FILES for arg in ("-l", str(f))]
    with tempfile.TemporaryDirectory(prefix="iselp_logic_") as tmp:
        vvp_file = Path(tmp) / f"{name}.vvp"
        cmd = ["iverilog", *IVFLAGS, "-I", str(folder), "-s", name, "-o", str(vvp_file),
               str(folder / f"{name}.sv"), *map(str, sources), *libs]
        comp = subprocess.run(cmd, capture_output=True, text=True)
        if comp.returncode != 0 or not vvp_file.is_file():
            raise MeasureError(f"iverilog failed for {name}:\n{comp.stderr}")
        run = subprocess.run(["vvp", "-n", str(vvp_file), *plusargs], capture_output=True, text=True,
                             cwd=tmp)
        return run.stdout + run.stderr


def main():
    """Print `figure = failures` for each case; exit 1 if a bench cannot run."""
    try:
        for figure, benches in CASES.items():
            print(f"{figure} = {sum(sum(parse_result(run_bench(b))) for b in benches)}")
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
