"""Known answers for meas/flow.py's parsers and checks, on short report excerpts (tests/cases/flow/).
None of these runs the flow."""

import io
import os
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from meas import MeasureError, flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_known_answer(self):
        text = case("sta.log")
        self.assertEqual(flow.parse_worst_slack(text, "max"), 19.1109)
        self.assertEqual(flow.parse_worst_slack(text, "min"), -0.0421)  # negative stays negative

    def test_missing_or_garbled(self):
        for text in ("", "worst slack max 1.0\n", "worst slack min abc\n", "worst slack min INF\n",
                     "worst slack min nan\n", "worst slack min 0.5\nworst slack min 0.4\n",
                     "  worst slack min 0.5\n"):
            with self.assertRaises(MeasureError, msg=repr(text)):
                flow.parse_worst_slack(text, "min")

    def test_worst_of_both_orders(self):
        self.assertEqual(flow.worst_of({"slow": -0.30, "fast": 0.20}), (-0.30, "slow"))
        self.assertEqual(flow.worst_of({"slow": 0.20, "fast": -0.30}), (-0.30, "fast"))
        self.assertEqual(flow.worst_of({"slow": 19.1, "fast": 21.4}), (19.1, "slow"))
        self.assertEqual(flow.worst_of({"slow": 0.64, "fast": 0.156}), (0.156, "fast"))
        for slacks in ({}, {"slow": 1.0}, {"fast": 1.0}):
            with self.assertRaises(MeasureError):
                flow.worst_of(slacks)

    def test_figures_pick_the_worst_corner_each(self):
        total = {"internal": 4e-7, "switching": 2e-9, "leakage": 1.25e-9, "total": 4.0330e-7}
        # setup worse at slow, hold worse at fast; then the other way round
        got = dict(flow.figures({"slow": 5.0, "fast": 7.0}, {"slow": 0.3, "fast": -0.1}, 0, total, 261))
        self.assertEqual((got["setup_slack_ns"], got["hold_slack_ns"]), (5.0, -0.1))
        got = dict(flow.figures({"slow": 7.0, "fast": -5.0}, {"slow": -0.1, "fast": 0.3}, 2, total, 261))
        self.assertEqual((got["setup_slack_ns"], got["hold_slack_ns"]), (-5.0, -0.1))
        self.assertEqual(got["route_violations"], 2)
        self.assertEqual(got["locked_power_uw"], 0.4033)  # W to uW, total (not internal)
        self.assertEqual(got["leakage_nw"], 1.25)         # W to nW, the leakage column
        self.assertEqual(got["cells"], 261)

    def test_check_setup(self):
        flow.parse_check_setup(case("sta.log"))
        with self.assertRaises(MeasureError):
            flow.parse_check_setup("== check_setup\nWarning: There is 1 unconstrained endpoint.\n  pol\n== end check_setup\n")
        with self.assertRaises(MeasureError):
            flow.parse_check_setup("worst slack max 1.0\n")


class Route(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.parse_drc_report(case("drc.rpt")), 3)
        self.assertEqual(flow.parse_drc_report(""), 0)  # the router leaves the report empty when clean
        self.assertEqual(flow.parse_route_log(case("route.log")), 3)  # the last count, not the first
        self.assertEqual(flow.route_violations(case("drc.rpt"), case("route.log")), 3)
        self.assertEqual(flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_missing_or_garbled(self):
        for report in ("something else\n", "\tsrcs: net:a\n", case("drc.rpt") + "violation count 3\n"):
            with self.assertRaises(MeasureError, msg=repr(report)):
                flow.parse_drc_report(report)
        for log in ("", "[INFO DRT-0199]   Number of violations = many.\n", "Completing 100% with 0 violations.\n"):
            with self.assertRaises(MeasureError, msg=repr(log)):
                flow.parse_route_log(log)
        with self.assertRaises(MeasureError):  # report and log disagree
            flow.route_violations("", case("route.log"))
        with self.assertRaises(MeasureError):
            flow.route_violations(case("drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


class Power(unittest.TestCase):
    def test_known_answer(self):
        text = case("power.log")
        self.assertEqual(flow.parse_power(text), {"internal": 4.105976e-07, "switching": 2.0e-09,
                                                  "leakage": 1.219514e-09, "total": 4.138171e-07})
        self.assertEqual(flow.parse_instance_power(text, "u_cg"),
                         {"internal": 4.105976e-07, "switching": 0.0, "leakage": 1.116585e-11, "total": 4.106087e-07})
        self.assertEqual(flow.parse_annotation(text), (916, 0))
        acts = flow.parse_activities(text)
        self.assertEqual(acts[("port", "clk")], (3.2e7, 0.5, "clock"))
        self.assertEqual(acts[("reg", "state[9]$_DFF_PN0_/CLK")], (0.0, 0.0, "vcd"))
        self.assertEqual(len([k for k in acts if k[0] == "reg"]), 3)

    def test_missing_or_garbled(self):
        text = case("power.log")
        for bad in ("", text.replace("Group ", "Grp "), text.replace("Total                4.1", "Total                x.1"),
                    text.replace("4.138171e-07 100.0%", "8.276342e-07 100.0%"),   # does not add up
                    text + "Total  1.0e-07 0.0e+00 1.0e-09 1.01e-07 100.0%\n"):   # two Total rows
            with self.assertRaises(MeasureError):
                flow.parse_power(bad)
        with self.assertRaises(MeasureError):
            flow.parse_instance_power(text, "u_other")
        for bad in ("", "vcd 916\n", "unannotated 0\n"):
            with self.assertRaises(MeasureError):
                flow.parse_annotation(bad)
        for bad in ("", "ACT reg a/CLK 0.0 vcd\n", "ACT reg a/CLK zero 0.0 vcd\n"):
            with self.assertRaises(MeasureError):
                flow.parse_activities(bad)

    def locked(self, text):
        flow.check_locked(flow.parse_activities(text), flow.parse_annotation(text), flow.parse_power(text),
                          flow.parse_instance_power(text, "u_cg"))

    def test_locked_cross_check(self):
        text = case("power.log")
        self.locked(text)
        bad = {
            "a flop clocked": text.replace("ACT reg cnt[0]$_DFF_PN0_/CLK 0.00000e+00 0.000 vcd",
                                           "ACT reg cnt[0]$_DFF_PN0_/CLK 1.60000e+07 0.500 vcd"),
            "a flop not from the VCD": text.replace("/CLK 0.00000e+00 0.000 vcd\nACT port", "/CLK 0.00000e+00 0.000 user\nACT port"),
            "no register": "\n".join(l for l in text.splitlines() if not l.startswith("ACT reg")),
            "unannotated pins": text.replace("unannotated     0", "unannotated     12"),
            "clock at 8 MHz": text.replace("ACT port clk 3.20000e+07", "ACT port clk 1.60000e+07"),
            "clock at 32 MHz": text.replace("ACT port clk 3.20000e+07", "ACT port clk 6.40000e+07"),
            "gate not the power": text.replace(" 4.105976e-07 0.000000e+00 1.116585e-11 4.106087e-07 u_cg",
                                               " 2.052988e-07 0.000000e+00 1.116585e-11 2.053100e-07 u_cg"),
            "gate over 1 uW": text.replace(" 4.105976e-07 0.000000e+00 1.116585e-11 4.106087e-07 u_cg",
                                           " 1.105976e-06 0.000000e+00 1.116585e-11 1.105987e-06 u_cg"),
        }
        for why, changed in bad.items():
            self.assertNotEqual(changed, text, why)
            with self.assertRaises(MeasureError, msg=why):
                self.locked(changed)


class Bench(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.parse_bench(case("bench.log")),
                         {"locked": 1, "code": 37, "target": 37, "gclk_edges": 0, "output_changes": 0, "window_ns": 10000})

    def test_missing_garbled_or_failed(self):
        line = "RESULT locked=1 code=37 target=37 gclk_edges=0 output_changes=0 window_ns=10000\n"
        for text in ("", "lock after 410 clocks\n", line.replace("code=37", "code=x"),
                     line.replace("locked=1", "locked=0"), line.replace("code=37", "code=36"),
                     line.replace("gclk_edges=0", "gclk_edges=2"), line.replace("output_changes=0", "output_changes=1"),
                     line.replace("window_ns=10000", "window_ns=0"), line + line):
            with self.assertRaises(MeasureError, msg=repr(text)):
                flow.parse_bench(text)

    def test_cells(self):
        self.assertEqual(flow.count_cells(case("netlist.v")), 3)
        for text in ("", "module other (a);\n sky130_fd_sc_hd__inv_1 u (.A(a));\nendmodule\n",
                     "module iselp_cal (a);\nendmodule\n"):
            with self.assertRaises(MeasureError):
                flow.count_cells(text)


class Command(unittest.TestCase):
    """`python3 -m meas.flow`: figures only when everything was read; otherwise exit 1 and no figure."""

    def run_main(self, fake):
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.object(flow, "measure", fake), redirect_stdout(out), redirect_stderr(err), \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/nonexistent/run"}):
            status = flow.main()
        return status, out.getvalue(), err.getvalue()

    def test_prints_figures(self):
        seen = []
        status, out, _ = self.run_main(lambda folder: seen.append(folder) or [("setup_slack_ns", 19.1109), ("route_violations", 0)])
        self.assertEqual((status, out), (0, "setup_slack_ns = 19.1109\nroute_violations = 0\n"))
        self.assertEqual(seen, [Path("/nonexistent/run/flow")])

    def test_failure_prints_no_figure(self):
        def fails(folder):
            raise MeasureError("missing DRC report of detailed routing")
        status, out, err = self.run_main(fails)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("missing DRC report", err)

    def test_missing_tool_fails(self):
        with mock.patch.object(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/" + tool):
            with self.assertRaisesRegex(MeasureError, "openroad"):
                flow.measure(Path("/nonexistent/run/flow"))


if __name__ == "__main__":
    unittest.main()
