"""meas.rtl: the logic's sign-off bench around the real-number model and the reset tests.

Known answers of the two figures from mocked runs, missing or garbled RESULT lines and a bench
that cannot compile or find its tool or file (each must exit 1 with no figure), the bench's tie
band (a copy of the bench that expects a neighbour of the lock condition's code must fail), and
one real run (Icarus, about 20 s on two cores) that must print failures = 0 and x_outputs = 0.
"""
import io
import subprocess
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from meas import MeasureError, logic, rtl


def run_main():
    """rtl.main() with its output captured: (status, stdout)."""
    out = io.StringIO()
    with redirect_stdout(out), redirect_stderr(io.StringIO()):
        status = rtl.main()
    return status, out.getvalue()


def fake_runs(logs):
    """A run_bench stand-in that answers by the run's bench, its plusargs and its parameter file
    (the base itself, or the derived file named after the run)."""
    def fake(name, sources=(logic.RTL,), folder=logic.LOGIC, plusargs=()):
        for label, (_, bench, _, _, args, params) in rtl.RUNS.items():
            if name != bench or tuple(plusargs[:len(args)]) != tuple(args):
                continue
            rest = tuple(plusargs[len(args):])
            if not params:
                ok = rest == ()
            elif params[1] is None:
                ok = rest == (f"+model_params={params[0]}",)
            else:
                ok = len(rest) == 1 and rest[0].startswith("+model_params=") and rest[0].endswith(f"/{label}.params")
            if ok:
                return logs[label]
        raise AssertionError(f"unexpected run {name} {plusargs}")
    return fake


class Figures(unittest.TestCase):
    """The two figures: bench failures in full, reset failures less their unknown outputs."""

    LOGS = {"rtl_tt": "RESULT failures=4 x_outputs=1\n", "rtl_dac_top": "x\nRESULT failures=2 x_outputs=0\n",
            "rtl_dac_bottom": "RESULT failures=0 x_outputs=0\n", "reset_ip": "RESULT failures=7 x_outputs=3\n",
            "reset_logic": "RESULT failures=1 x_outputs=1 gated_edges_locked=0 gated_edges_off=0\n",
            "reset_off": "RESULT failures=5 x_outputs=2 gated_edges_locked=0 gated_edges_off=0\n"}

    def test_known_answer(self):
        with mock.patch.object(rtl, "run_bench", fake_runs(self.LOGS)):
            status, out = run_main()
        self.assertEqual(status, 0)
        self.assertEqual(out, "failures = 13\nx_outputs = 7\n")

    def test_known_answer_swapped(self):
        # the bench's and the reset test's counts exchanged give other figures
        logs = dict(self.LOGS, rtl_tt=self.LOGS["reset_ip"], reset_ip=self.LOGS["rtl_tt"])
        with mock.patch.object(rtl, "run_bench", fake_runs(logs)):
            status, out = run_main()
        self.assertEqual(status, 0)
        self.assertEqual(out, "failures = 15\nx_outputs = 7\n")

    def test_figures_direct(self):
        results = {label: (0, 0) for label in rtl.RUNS}
        self.assertEqual(rtl.figures(dict(results, rtl_dac_bottom=(3, 2))), (3, 2))
        self.assertEqual(rtl.figures(dict(results, reset_logic=(3, 2))), (1, 2))
        with self.assertRaises(MeasureError):
            rtl.figures(dict(results, reset_logic=(1, 2)))  # more unknown outputs than failures
        with self.assertRaises(MeasureError):
            rtl.figures({k: v for k, v in results.items() if k != "rtl_tt"})

    def test_parameter_files(self):
        # each bench run reads its own set: the DAC-limit runs the typical set with their overrides
        self.assertEqual(rtl.RUNS["rtl_tt"][5], (rtl.TT, None))
        self.assertEqual(rtl.RUNS["rtl_dac_top"][4:], (("+cases=cold", "+limit=63"), (rtl.TT, rtl.DAC_TOP)))
        self.assertEqual(rtl.RUNS["rtl_dac_bottom"][4:], (("+cases=cold", "+limit=0"), (rtl.TT, rtl.DAC_BOTTOM)))


def values(text):
    """{name: value} of a parameter file's text."""
    out = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, value = line.partition("=")
            out[name.strip()] = float(value)
    return out


class DeriveParams(unittest.TestCase):
    """The DAC-limit sets: the base's lines with the override's scales and replacements."""

    BASE = "# base\ngm_unit = 1.0e-7\nn0 = 52\n\nvos_cmp = 0\nc_r = 0.82e-12\n"

    def test_known_answer(self):
        text = rtl.derive_params(self.BASE, "# o\ngm_unit *= 0.25\nvos_cmp = 2e-3\n")
        self.assertEqual(values(text), {"gm_unit": 2.5e-8, "n0": 52, "vos_cmp": 2e-3, "c_r": 0.82e-12})
        self.assertTrue(text.startswith("# base\n"))
        # scale and replacement are not the same operation
        self.assertEqual(values(rtl.derive_params(self.BASE, "n0 = 4\n"))["n0"], 4)
        self.assertEqual(values(rtl.derive_params(self.BASE, "n0 *= 4\n"))["n0"], 208)

    def test_garbled(self):
        for override in ("gm_unit *= x\n", "gm_unit += 2\n", "gm_unit\n", "nosuch = 1\n",
                         "gm_unit *= 2\ngm_unit *= 2\n", "gm_unit = 1 2\n"):
            with self.subTest(override=override), self.assertRaises(MeasureError):
                rtl.derive_params(self.BASE, override)
        with self.assertRaises(MeasureError):
            rtl.derive_params("gm_unit = abc\n", "gm_unit *= 2\n")
        with self.assertRaises(MeasureError):
            rtl.derive_params("gm_unit = 1\ngm_unit = 2\n", "gm_unit *= 2\n")

    def test_project_sets(self):
        # the project's overrides on the project's typical set: gm_unit a quarter and 4 times
        # the base's, every other parameter the base's
        base = values(rtl.TT.read_text())
        for override, k in ((rtl.DAC_TOP, 0.25), (rtl.DAC_BOTTOM, 4.0)):
            got = values(rtl.derive_params(rtl.TT.read_text(), override.read_text()))
            self.assertEqual(set(got), set(base))
            self.assertAlmostEqual(got["gm_unit"] / base["gm_unit"], k, places=12)
            self.assertEqual({n: v for n, v in got.items() if n != "gm_unit"},
                             {n: v for n, v in base.items() if n != "gm_unit"})


class CannotRun(unittest.TestCase):
    """A missing or garbled RESULT line, a compile error, a missing tool or file: exit 1, no figure."""

    def check_fails(self):
        status, out = run_main()
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_missing_or_garbled(self):
        good = "RESULT failures=0 x_outputs=0\n"
        for bad in ("", "no result\n", "RESULT failures=0\n", "RESULT failures=x x_outputs=0\n",
                    good + good, "  " + good):
            for label in ("rtl_tt", "reset_logic", "reset_off"):
                logs = dict({k: good for k in rtl.RUNS}, **{label: bad})
                with self.subTest(label=label, log=bad), mock.patch.object(rtl, "run_bench", fake_runs(logs)):
                    self.check_fails()

    def test_garbled_override(self):
        with mock.patch.object(rtl, "derive_params", side_effect=MeasureError("garbled")), \
                mock.patch.object(rtl, "run_bench", fake_runs({k: "RESULT failures=0 x_outputs=0\n" for k in rtl.RUNS})):
            self.check_fails()

    def test_compile_error(self):
        failed = subprocess.CompletedProcess(["iverilog"], 1, "", "syntax error")
        with mock.patch.object(logic.subprocess, "run", return_value=failed):
            self.check_fails()

    def test_missing_tool(self):
        with mock.patch.object(logic.shutil, "which", return_value=None):
            self.check_fails()

    def test_missing_files(self):
        for params in ((Path("/nonexistent/x.params"), None), (rtl.TT, Path("/nonexistent/x.override"))):
            runs = dict(rtl.RUNS)
            kind, name, folder, sources, args, _ = runs["rtl_dac_top"]
            runs["rtl_dac_top"] = (kind, name, folder, sources, args, params)
            with mock.patch.object(rtl, "RUNS", runs):
                self.check_fails()
        runs = dict(rtl.RUNS)
        kind, name, folder, _, args, params = runs["reset_ip"]
        runs["reset_ip"] = (kind, name, folder, (Path("/nonexistent/iselp_model.sv"), logic.RTL), args, params)
        with mock.patch.object(rtl, "RUNS", runs):
            self.check_fails()


class TieBand(unittest.TestCase):
    """The bench accepts a neighbour of the lock condition's code only inside its tie band (0.02 of
    a code's step at the typical corner): a cold start expected one code above or below fails, and
    a tau_bias that widens the band past 0.1 of a code stops the bench (no RESULT line)."""

    def run_copy(self, old="", new="", params_text=None):
        """The cold start of a copy of the bench with OLD replaced by NEW, on the typical set or
        on PARAMS_TEXT; its log."""
        text = (rtl.BENCHES / "iselp_rtl_tb.sv").read_text()
        if old:
            self.assertEqual(text.count(old), 1)
        with tempfile.TemporaryDirectory() as tmp:
            (Path(tmp) / "iselp_rtl_tb.sv").write_text(text.replace(old, new) if old else text)
            params = rtl.TT
            if params_text is not None:
                params = Path(tmp) / "set.params"
                params.write_text(params_text)
            return logic.run_bench("iselp_rtl_tb", (rtl.MODEL, rtl.RTL), tmp,
                                   ("+cases=cold", f"+model_params={params}"))

    def test_neighbour_fails(self):
        for want in ("c0 + 1", "c0 - 1"):
            with self.subTest(want=want):
                log = self.run_copy('cold_start(c0, "cold");', f'cold_start({want}, "cold");')
                self.assertIn("the lock condition gives", log)
                self.assertGreater(logic.parse_result(log)[0], 0)

    def test_clean_copy_passes(self):
        self.assertEqual(logic.parse_result(self.run_copy()), (0, 0))

    def test_slow_bias_stops(self):
        lines = rtl.TT.read_text().splitlines()
        self.assertEqual(sum(line.startswith("tau_bias =") for line in lines), 1)
        text = "\n".join("tau_bias = 1e-06" if line.startswith("tau_bias =") else line
                         for line in lines) + "\n"
        log = self.run_copy(params_text=text)
        self.assertIn("tie band", log)
        with self.assertRaises(MeasureError):
            logic.parse_result(log)


class RealRun(unittest.TestCase):
    """The benches themselves: every case of the rtl bench and both reset tests pass."""

    def test_clean(self):
        status, out = run_main()
        self.assertEqual((status, out), (0, "failures = 0\nx_outputs = 0\n"))


if __name__ == "__main__":
    unittest.main()
