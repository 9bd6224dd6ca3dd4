"""The calibration logic's sign-off figures from the kit's stock OpenROAD flow.

`python3 -m meas.flow` (signoff's command bench "flow", and `make flow`) runs, in $SIGNOFF_DIR/flow
(build/flow when SIGNOFF_DIR is unset):

  1. the stock flow (ORFS, flow/config.mk) through `make -f flow/flow.mk flow-orfs`, to a routed
     design (6_final.odb, and 6_final.spef from the flow's own extraction with the platform's rules);
  2. its own STA of the routed design, one Liberty corner an openroad session, with the SDC
     (flow/constraint.sdc: propagated clock, port budgets from the mean clock arrival) and a 5%
     derate (set_timing_derate -early 0.95 -late 1.05):
       slow  ss_n40C_1v60
       fast  ff_n40C_1v95: of the kit's fast libraries at 1.95 V, the cold one gave the smaller
             hold slack on this design (0.156 ns against 0.170 ns at ff_100C_1v95), and it is the
             fast corner that signoff takes for sky130hd blocks;
  3. a gate-level simulation of the routed netlist (Icarus, the kit's functional cell models,
     flow/tb_locked.sv): reset, enable, one search to the lock, then a VCD of 10 us while locked;
  4. an openroad session at tt_025C_1v80 that reads that VCD and reports the power.

It prints, as `name = number`:
  setup_slack_ns    worst setup (and recovery, gating) slack of the two corners
  hold_slack_ns     worst hold (and removal, gating) slack of the two corners
  route_violations  DRC violations left after detailed routing (5_route_drc.rpt, which must agree
                    with the detailed router's last count in its log)
  locked_power_uw   the routed netlist's total power at typical while locked, its clock gated
  leakage_nw        its leakage column
  cells             instances in the routed netlist (physical-only cells left out, as the flow writes it)

The locked power is cross-checked before it is printed: every register clock pin annotated from the
VCD with no edge, no pin unannotated, the clock at the port at 16 MHz, and the clock gate
(sky130_fd_sc_hd__dlclkp_1, whose CLK pin is all that switches) at least 90% of the dynamic power
and at most 1 uW. A missing tool, file or report, an unparsed line, a failed check or a time-out
raises MeasureError: the command prints the reason on stderr and exits 1, and prints no figure.
The parsers are pure functions of report text (tests/test_flow.py).
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
TESTBENCH = FLOW / "tb_locked.sv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
DESIGN = "iselp_cal"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60", "fast": "sky130_fd_sc_hd__ff_n40C_1v95"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80"
PERIOD_NS = 62.5
CLOCK_GATE = "u_cg"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
FLOW_MINUTES = 40
STA_MINUTES = 10
# the locked state's cross-check: the clock gate's share of the dynamic power, and its ceiling
GATE_SHARE_MIN = 0.90
GATE_POWER_MAX_W = 1e-6

_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- parsers (report text -> number)

def parse_worst_slack(text, side):
    """The slack of OpenSTA's `report_worst_slack -max|-min` line, in ns; side is "max" or "min".
    Exactly one such line must be there, with a finite number."""
    if side not in ("max", "min"):
        raise ValueError(side)
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unparsed worst slack {side}: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"worst slack {side} is {found[0]}: no constrained path")
    return value


def worst_of(slacks):
    """(slack, corner) of the smallest slack in {corner: slack}; both corners must be there."""
    missing = [c for c in CORNERS if c not in slacks]
    if missing:
        raise MeasureError(f"no slack for corner(s) {', '.join(missing)}")
    corner = min(CORNERS, key=lambda c: slacks[c])
    return slacks[corner], corner


def parse_check_setup(text):
    """OpenSTA's check_setup -verbose, printed between '== check_setup' and '== end check_setup':
    it must be there and say nothing (no unconstrained endpoint, unclocked register, loop...)."""
    match = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, re.M | re.S)
    if not match:
        raise MeasureError("no check_setup section in the STA log")
    body = match.group(1).strip()
    if body:
        raise MeasureError(f"check_setup is not clean:\n{body[:2000]}")


def parse_drc_report(text):
    """Violations in the detailed router's DRC report (5_route_drc.rpt; empty when there are none).
    Each starts with 'violation type:' and goes on with tab-indented srcs/bbox/comment lines."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif count and re.match(r"^\s+(srcs:|bbox\s*=|comment:)", line):
            continue
        elif line.strip():
            raise MeasureError(f"unparsed line {number} of the DRC report: {line!r}")
    return count


def parse_route_log(text):
    """The detailed router's last 'Number of violations = N.' (DRT-0199) in its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not found:
        raise MeasureError("no 'Number of violations' line (DRT-0199) in the detailed route log")
    return int(found[-1])


def route_violations(report, log):
    """Violations left after detailed routing: the report's count, which must agree with the log's."""
    in_report, in_log = parse_drc_report(report), parse_route_log(log)
    if in_report != in_log:
        raise MeasureError(f"the DRC report lists {in_report} violations, the router's log {in_log}")
    return in_report


def parse_power(text):
    """{internal, switching, leakage, total} in W from the Total row of report_power's group table."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.M)
    if not header:
        raise MeasureError("no report_power group table (Group Internal Switching Leakage Total)")
    rows = re.findall(rf"^Total\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+[\d.]+%\s*$",
                      text[header.end():], re.M)
    if len(rows) != 1:
        raise MeasureError(f"expected one Total row in report_power, found {len(rows)}")
    values = dict(zip(("internal", "switching", "leakage", "total"), map(float, rows[0])))
    if any(v < 0 for v in values.values()):
        raise MeasureError(f"negative power in report_power's Total row: {values}")
    if abs(values["internal"] + values["switching"] + values["leakage"] - values["total"]) > 1e-3 * values["total"] + 1e-15:
        raise MeasureError(f"report_power's Total row does not add up: {values}")
    return values


def parse_instance_power(text, instance):
    """{internal, switching, leakage, total} in W of one instance's row in report_power -instances."""
    rows = re.findall(rf"^\s*({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+({_FLOAT})\s+{re.escape(instance)}\s*$", text, re.M)
    if len(rows) != 1:
        raise MeasureError(f"expected one report_power row for instance {instance}, found {len(rows)}")
    return dict(zip(("internal", "switching", "leakage", "total"), map(float, rows[0])))


def parse_annotation(text):
    """(annotated, unannotated) pin counts from report_activity_annotation's summary."""
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(vcd) != 1 or len(missing) != 1:
        raise MeasureError("no report_activity_annotation summary (vcd N, unannotated N)")
    return int(vcd[0]), int(missing[0])


def parse_activities(text):
    """{(kind, pin): (density per s, duty, origin)} from the STA script's lines
    'ACT kind pin density duty origin' (kind: reg for a register clock pin, port, gate)."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("ACT "):
            continue
        parts = line.split()
        if len(parts) != 6:
            raise MeasureError(f"unparsed activity line: {line!r}")
        _, kind, pin, density, duty, origin = parts
        try:
            found[(kind, pin)] = (float(density), float(duty), origin)
        except ValueError:
            raise MeasureError(f"unparsed activity line: {line!r}") from None
    if not found:
        raise MeasureError("no activity lines (ACT ...) in the power log")
    return found


def parse_bench(text):
    """The gate-level bench's RESULT line as a dict of ints; it must show the search locked at its
    target and, inside the window, no gated clock edge and no output change."""
    found = re.findall(r"^RESULT locked=(\d+) code=(\d+) target=(\d+) gclk_edges=(\d+) "
                       r"output_changes=(\d+) window_ns=(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one RESULT line from the gate-level bench, found {len(found)}")
    result = dict(zip(("locked", "code", "target", "gclk_edges", "output_changes", "window_ns"),
                      map(int, found[0])))
    if result["locked"] != 1 or result["code"] != result["target"]:
        raise MeasureError(f"the routed netlist did not lock at the target: {result}")
    if result["gclk_edges"] or result["output_changes"]:
        raise MeasureError(f"the routed netlist is not idle while locked: {result}")
    if result["window_ns"] <= 0:
        raise MeasureError(f"empty locked window: {result}")
    return result


def check_locked(activities, annotation, power, gate, period_ns=PERIOD_NS):
    """The locked state's power is the clock gate's CLK pin: every pin annotated, every register
    clock pin still (from the VCD), the port clock at 1/period, the gate nearly all the dynamic
    power and within a dlclkp's cost at 16 MHz. Raises MeasureError, else returns None."""
    annotated, unannotated = annotation
    if annotated == 0 or unannotated:
        raise MeasureError(f"activity: {annotated} pins from the VCD, {unannotated} unannotated")
    registers = {pin: act for (kind, pin), act in activities.items() if kind == "reg"}
    if not registers:
        raise MeasureError("no register clock pin in the activity lines")
    moving = [pin for pin, (density, _, origin) in registers.items() if density != 0 or origin != "vcd"]
    if moving:
        raise MeasureError(f"register clock pins not still from the VCD while locked: {', '.join(sorted(moving)[:8])}")
    ports = [act for (kind, _), act in activities.items() if kind == "port"]
    if len(ports) != 1:
        raise MeasureError("expected the clock port's activity line")
    expected = 2 / (period_ns * 1e-9)
    if abs(ports[0][0] - expected) > 0.01 * expected:
        raise MeasureError(f"clock port toggles at {ports[0][0]:.4g}/s, expected {expected:.4g}/s")
    dynamic = power["internal"] + power["switching"]
    gate_dynamic = gate["internal"] + gate["switching"]
    if dynamic <= 0 or gate_dynamic < GATE_SHARE_MIN * dynamic:
        raise MeasureError(f"the clock gate takes {gate_dynamic:.4g} W of {dynamic:.4g} W dynamic while locked")
    if gate["total"] > GATE_POWER_MAX_W:
        raise MeasureError(f"the clock gate takes {gate['total'] * 1e6:.3f} uW, more than a dlclkp's CLK pin at 16 MHz")


def count_cells(netlist):
    """Instances of kit cells in the routed netlist's module iselp_cal."""
    match = re.search(rf"^module {DESIGN}\b(.*?)^endmodule", netlist, re.M | re.S)
    if not match:
        raise MeasureError(f"no module {DESIGN} in the routed netlist")
    count = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", match.group(1), re.M))
    if count == 0:
        raise MeasureError("no kit cell in the routed netlist")
    return count


# ---------------------------------------------------------------- runs

def run(cmd, log, minutes, cwd=ROOT, env=None):
    """Run cmd with its output in log; MeasureError on a time-out or a non-zero exit."""
    with open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{cmd[0]} timed out after {minutes} minutes (log {log})") from None
    if proc.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise MeasureError(f"{' '.join(map(str, cmd[:3]))} ... exited {proc.returncode} (log {log}):\n{tail}")
    return Path(log).read_text(errors="replace")


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {what}: {path}")
    return path.read_text(errors="replace")


def openroad(script, folder, name):
    """Run one openroad session (one thread) on a script; returns its log, which must end with
    the script's last line, 'ISELP END'."""
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script + 'puts "ISELP END"\n')
    log = run(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(tcl)],
              folder / f"{name}.log", STA_MINUTES, cwd=folder)
    if not re.search(r"^ISELP END$", log, re.M):
        raise MeasureError(f"openroad stopped before the end of {tcl}")
    return log


def load(lib, results):
    """Tcl: the routed design with the flow's parasitics, one Liberty, the SDC with the tree built."""
    return (f"read_liberty {lib}\n"
            f"read_db {results / '6_final.odb'}\n"
            f"read_spef {results / '6_final.spef'}\n"
            "set ::clock_tree_built 1\n"
            f"read_sdc {SDC}\n")


def sta(corner, results, folder):
    """(setup slack, hold slack) in ns at one corner, 5% derate."""
    script = (load(LIB / f"{CORNERS[corner]}.lib", results) +
              "set_timing_derate -early 0.95\n"
              "set_timing_derate -late 1.05\n"
              'puts "== check_setup"\n'
              "check_setup -verbose\n"
              'puts "== end check_setup"\n'
              "report_checks -path_delay max -format full_clock_expanded -digits 3\n"
              "report_checks -path_delay min -format full_clock_expanded -digits 3\n"
              "report_worst_slack -max -digits 4\n"
              "report_worst_slack -min -digits 4\n")
    log = openroad(script, folder, f"sta_{corner}")
    parse_check_setup(log)
    return parse_worst_slack(log, "max"), parse_worst_slack(log, "min")


def gate_sim(results, folder):
    """The gate-level bench on the routed netlist; returns (its RESULT, the VCD's path)."""
    sim = folder / "gls"
    sim.mkdir(exist_ok=True)
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for f in kit + [TESTBENCH]:
        read(f, "bench source")
    vvp, vcd = sim / "tb_locked.vvp", sim / "locked.vcd"
    if vcd.exists():
        vcd.unlink()
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "tb_locked", "-o", str(vvp),
         str(TESTBENCH), str(results / "6_final.v")] + [a for f in kit for a in ("-l", str(f))],
        sim / "iverilog.log", STA_MINUTES)
    result = parse_bench(run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], sim / "vvp.log", STA_MINUTES, cwd=sim))
    read(vcd, "locked-state VCD")
    return result, vcd


def power(results, vcd, folder):
    """(report_power's Total row, the clock gate's row) at typical, with the locked window's activity."""
    script = (load(LIB / f"{TYPICAL}.lib", results) +
              f"read_vcd -scope tb_locked/dut {vcd}\n"
              "report_activity_annotation\n"
              "report_power -digits 6\n"
              f"report_power -instances [get_cells {CLOCK_GATE}] -digits 6\n"
              "foreach pin [all_registers -clock_pins] {\n"
              '  puts "ACT reg [get_full_name $pin] [get_property $pin activity]"\n'
              "}\n"
              'puts "ACT port clk [get_property [get_ports clk] activity]"\n'
              f'puts "ACT gate {CLOCK_GATE}/CLK [get_property [get_pins {CLOCK_GATE}/CLK] activity]"\n')
    log = openroad(script, folder, "power_tt")
    total, gate = parse_power(log), parse_instance_power(log, CLOCK_GATE)
    check_locked(parse_activities(log), parse_annotation(log), total, gate)
    return total


def measure(folder):
    """Run everything in folder; returns [(figure, value)]."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found on PATH")
    if not os.environ.get("FLOW_HOME") and not Path("/opt/orfs/flow").is_dir():
        raise MeasureError("FLOW_HOME is unset and /opt/orfs/flow is missing")
    for f in (SDC, FLOW / "config.mk", FLOW / "flow.mk", FLOW / "post_cts.tcl", TESTBENCH):
        read(f, "flow source")
    folder.mkdir(parents=True, exist_ok=True)
    orfs = folder / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)  # the flow's own folder, rebuilt every run
    # the stock flow's make starts clean: no variables or flags of a make that runs this command
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"
    run(["make", "-f", str(FLOW / "flow.mk"), "flow-orfs", f"FLOW_WORK={orfs}"], folder / "orfs.log",
        FLOW_MINUTES, env=env)
    results = orfs / "results/sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        read(results / name, "flow result")
    violations = route_violations(
        read(orfs / "reports/sky130hd" / DESIGN / "base/5_route_drc.rpt", "DRC report of detailed routing"),
        read(orfs / "logs/sky130hd" / DESIGN / "base/5_2_route.log", "detailed route log"))
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = sta(corner, results, folder)
    _, vcd = gate_sim(results, folder)
    total = power(results, vcd, folder)
    return figures(setup, hold, violations, total, count_cells(read(results / "6_final.v", "routed netlist")))


def figures(setup, hold, violations, total, cells):
    """The printed figures, [(name, value)], from {corner: slack} for setup and hold, the route's
    violations, report_power's Total row (W) and the cell count."""
    return [("setup_slack_ns", round(worst_of(setup)[0], 4)),
            ("hold_slack_ns", round(worst_of(hold)[0], 4)),
            ("route_violations", violations),
            ("locked_power_uw", round(total["total"] * 1e6, 4)),
            ("leakage_nw", round(total["leakage"] * 1e9, 4)),
            ("cells", cells)]


def main():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "flow" if base else ROOT / "build" / "flow"
    start = time.time()
    try:
        figures = measure(folder)
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"flow: {folder}, {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
