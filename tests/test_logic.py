"""Icarus tests of the calibration logic (rtl/iselp_cal.sv) and its d_cosim wrapper.

Each bench in tests/logic/ is self-checking and ends with the line
    RESULT failures=N x_outputs=M
This module runs each through meas.logic (iverilog -g2012, vvp) and requires that line with
N = 0 and M = 0. A missing tool, a missing kit file, a compile error or a missing or garbled
RESULT line fails the test; nothing is skipped. A bench that fails stays in, listed in
EXPECTED_FAILURES with its reason.
"""
import io
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

from meas import MeasureError, logic
from meas.logic import WRAPPER, RTL, parse_result, run_bench

# bench name -> reason, for benches that fail and stay in as listed misses (none at present)
EXPECTED_FAILURES = {}


class ParseResult(unittest.TestCase):
    """The RESULT line reader: a known answer, and missing or garbled lines fail."""

    def test_known_answer(self):
        self.assertEqual(parse_result("x\nRESULT failures=3 x_outputs=2 gated_edges_locked=1\n"), (3, 2))
        self.assertEqual(parse_result("RESULT failures=0 x_outputs=0\n"), (0, 0))

    def test_missing_or_garbled(self):
        for log in ("", "no result here\n", "RESULT failures= x_outputs=0\n",
                    "RESULT failures=0\nRESULT failures=0 x_outputs=0\nRESULT failures=1 x_outputs=0\n",
                    "  RESULT failures=0 x_outputs=0\n"):
            with self.assertRaises(MeasureError, msg=repr(log)):
                parse_result(log)


class CaseRows(unittest.TestCase):
    """`python3 -m meas.logic`: each row's figure from its own bench; a bench that can't run fails."""

    LOGS = {"tb_abort": "RESULT failures=2 x_outputs=1\n", "tb_pulse": "RESULT failures=0 x_outputs=5\n",
            "tb_warm": "RESULT failures=7 x_outputs=0\n"}

    def run_main(self, fake):
        out = io.StringIO()
        with mock.patch.object(logic, "run_bench", fake), redirect_stdout(out), redirect_stderr(io.StringIO()):
            status = logic.main()
        return status, out.getvalue()

    def test_known_answer(self):
        status, out = self.run_main(lambda name: self.LOGS[name])
        self.assertEqual(status, 0)
        self.assertEqual(out, "abort_failures = 3\npulse_failures = 12\n")

    def test_missing_or_garbled(self):
        def missing(name):
            raise MeasureError(f"missing {name}.sv")
        for fake in (missing, lambda name: "RESULT failures=0\n", lambda name: ""):
            status, out = self.run_main(fake)
            self.assertEqual(status, 1)
            self.assertNotIn("= 0", out)


class LogicBenches(unittest.TestCase):
    """One test a bench; each must print RESULT failures=0 x_outputs=0."""

    def check(self, name, sources=(RTL,)):
        try:
            log = run_bench(name, sources)
            failures, x_outputs = parse_result(log)
        except MeasureError as err:
            self.fail(f"{name}: {err}")
        self.assertEqual((failures, x_outputs), (0, 0), f"{name}:\n{log[-3000:]}")

    def test_search(self):
        """Searches against a comparator model: several targets, 0 and 63 with range_err."""
        self.check("tb_search")

    def test_abort(self):
        """en dropped at every clock of a search, then enabled: held code or a new search."""
        self.check("tb_abort")

    def test_pulse(self):
        """40 ns en low pulses between clock edges: locked falls, a warm wake runs."""
        self.check("tb_pulse")

    def test_warm_wake(self):
        """Warm wake skips the search; clk stopped in power-down; rst_n invalidates the code."""
        self.check("tb_warm")

    def test_clock_gate(self):
        """No gated clock edge while locked or off; cal rising restarts the clock."""
        self.check("tb_gate")

    def test_reset(self):
        """No unknown output after reset, through a long random run."""
        self.check("tb_reset")

    def test_reset_off(self):
        """en low from power-up, rst_n pulsed after time 0: every output 0, then a search."""
        self.check("tb_reset_off")

    def test_cosim_wrapper(self):
        """The d_cosim wrapper: bit order, pass-through, held outputs with no clock."""
        self.check("tb_cosim", (WRAPPER, RTL))


for _name, _reason in EXPECTED_FAILURES.items():
    _test = f"test_{_name}"
    setattr(LogicBenches, _test, unittest.expectedFailure(getattr(LogicBenches, _test)))


if __name__ == "__main__":
    unittest.main()
