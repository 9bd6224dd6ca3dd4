"""The real-number model and its bench's measurement code (meas/model_fit.py, meas/model_bench.py).

Known answers for each fit on synthetic data (tight enough to catch a factor of 2 or a sign),
missing or garbled inputs that must fail, and the model itself in Icarus: a parameter set with a
known f0 and Q (tests/cases/model/known.params), and parameter files with a name missing, an
unknown name or a garbled line, which must stop it.
"""
import math
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import MeasureError, model_bench, model_fit

CASES = Path(__file__).resolve().parent / "cases" / "model"


class Capacitance(unittest.TestCase):
    def test_known_answer(self):
        f = np.array([1e4, 1e5, 1e6, 1e7])
        self.assertAlmostEqual(model_fit.capacitance(f, 2j * np.pi * f * 1.5e-12) / 1.5e-12, 1, places=9)
        # a drive of 0.5 V: the same current means twice the capacitance
        self.assertAlmostEqual(model_fit.capacitance(f, 2j * np.pi * f * 1.5e-12, drive=0.5) / 3e-12, 1, places=9)

    def test_not_capacitive_or_outside(self):
        f = np.array([1e4, 1e5, 1e6])
        with self.assertRaises(MeasureError):
            model_fit.capacitance(f, -2j * np.pi * f * 1e-12)
        with self.assertRaises(MeasureError):
            model_fit.capacitance(np.array([1e2, 1e3, 1e4]), 2j * np.pi * np.array([1e2, 1e3, 1e4]) * 1e-12)


class Transconductance(unittest.TestCase):
    F = np.geomspace(1e3, 1e9, 121)

    def test_single_pole(self):
        for sign in (1, -1):  # the probe's direction does not matter
            gm, fp = model_fit.transconductance(self.F, sign * 8e-6 / (1 + 1j * self.F / 60e6))
            self.assertAlmostEqual(gm / 8e-6, 1, places=6)
            self.assertAlmostEqual(fp / 60e6, 1, delta=0.002)

    def test_no_lag_or_short_sweep(self):
        with self.assertRaises(MeasureError):
            model_fit.transconductance(self.F, np.full(len(self.F), 8e-6 + 0j))
        with self.assertRaises(MeasureError):
            model_fit.transconductance(self.F[:2], np.array([1e-6, 1e-6]))
        with self.assertRaises(MeasureError):  # a leading phase is not a lag
            model_fit.transconductance(self.F, 8e-6 * (1 + 1j * self.F / 60e6))


class OutputAdmittance(unittest.TestCase):
    def test_known_answer(self):
        f = np.geomspace(1e3, 1e7, 41)
        go, c = model_fit.output_admittance(f, -(4e-9 + 2j * np.pi * f * 10e-15))
        self.assertAlmostEqual(go / 4e-9, 1, places=9)
        self.assertAlmostEqual(c / 10e-15, 1, places=6)
        with self.assertRaises(MeasureError):  # the probe's sign swapped
            model_fit.output_admittance(f, 4e-9 + 2j * np.pi * f * 10e-15)


class LinearRange(unittest.TestCase):
    def test_known_answer(self):
        v = np.arange(-0.08, 0.0801, 0.005)
        vl, gm, resid = model_fit.linear_range(v, 1e-6 + 7e-6 * 0.06 * np.tanh(v / 0.06))
        self.assertAlmostEqual(vl / 0.06, 1, delta=0.005)
        self.assertAlmostEqual(gm / 7e-6, 1, delta=0.01)
        self.assertLess(resid, 0.01)
        vl2, _, _ = model_fit.linear_range(v, 7e-6 * 0.12 * np.tanh(v / 0.12))
        self.assertAlmostEqual(vl2 / 0.12, 1, delta=0.005)

    def test_bad_sweeps(self):
        with self.assertRaises(MeasureError):
            model_fit.linear_range(np.linspace(0.01, 0.08, 9), np.linspace(0.01, 0.08, 9))
        with self.assertRaises(MeasureError):
            model_fit.linear_range(np.linspace(-0.08, 0.08, 5), np.linspace(-1, 1, 5))
        with self.assertRaises(MeasureError):
            model_fit.linear_range(np.linspace(-0.08, 0.08, 9), np.zeros(9))


class DacLaw(unittest.TestCase):
    def test_known_answer(self):
        codes = [0, 16, 32, 48, 63]
        slope, n0, curv, resid = model_fit.dac_law(codes, [1e-7 * (50 + c) for c in codes])
        self.assertAlmostEqual(slope / 1e-7, 1, places=6)
        self.assertAlmostEqual(n0, 50, places=4)
        self.assertAlmostEqual(curv, 0, places=9)
        self.assertLess(resid, 1e-9)
        # a law that bends over at the top codes
        slope, n0, curv, resid = model_fit.dac_law(codes, [1e-7 * (50 + c - 0.004 * c * c) for c in codes])
        self.assertAlmostEqual(slope / 1e-7, 1, places=6)
        self.assertAlmostEqual(n0, 50, places=4)
        self.assertAlmostEqual(curv / 0.004, 1, places=6)

    def test_bad_laws(self):
        with self.assertRaises(MeasureError):
            model_fit.dac_law([0, 16, 32, 48], [4e-6, 3e-6, 2e-6, 1e-6])
        with self.assertRaises(MeasureError):  # falls at the top codes
            model_fit.dac_law([0, 16, 32, 48, 63], [1e-6, 3e-6, 4e-6, 3.5e-6, 2e-6])
        with self.assertRaises(MeasureError):
            model_fit.dac_law([0, 16, 16, 32], [1e-6, 2e-6, 2e-6, 3e-6])
        with self.assertRaises(MeasureError):
            model_fit.dac_law([0, 16, 32], [1e-6, 2e-6, 3e-6])


class Rising(unittest.TestCase):
    def test_known_answer(self):
        codes = [0, 16, 32, 48, 63]
        # flat past the peak at the top: code 63 left out
        self.assertEqual(model_fit.rising(codes, [5.2, 7.4, 9.2, 10.11, 10.08]), ([0, 16, 32, 48], [5.2, 7.4, 9.2, 10.11]))
        self.assertEqual(model_fit.rising(codes, [1, 2, 3, 4, 5]), (codes, [1, 2, 3, 4, 5]))
        # a fall at code 16 leaves one code, which the law refuses
        got = model_fit.rising(codes, [5, 4, 6, 7, 8])
        self.assertEqual(got, ([0], [5]))
        with self.assertRaises(MeasureError):
            model_fit.dac_law(*got)

    def test_bad_input(self):
        with self.assertRaises(MeasureError):
            model_fit.rising([0, 16, 32], [1, 2])
        with self.assertRaises(MeasureError):
            model_fit.rising([], [])


class Netlist(unittest.TestCase):
    TEXT = (CASES / "core_caps.spice").read_text()

    def test_numbers(self):
        for word, value in (("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("10meg", 1e7), ("5.25", 5.25),
                            ("4e-14", 4e-14), ("2uF", 2e-6)):
            self.assertAlmostEqual(model_fit.spice_number(word) / value, 1, places=12, msg=word)
        for word in ("f1", "", "1.2.3", "abc"):
            with self.assertRaises(MeasureError, msg=word):
                model_fit.spice_number(word)

    def test_node_pair(self):
        mims, caps = model_fit.passive_caps(model_fit.subcircuit(self.TEXT, "core"))
        self.assertEqual(len(mims), 5)
        self.assertEqual(len(caps), 4)
        size = model_fit.unit_size(mims, "a", "b")
        self.assertEqual(size, (5.0, 5.0))
        c, units = model_fit.node_pair(mims, caps, "a", "b", size, 50e-15)
        self.assertEqual(units, 3)
        self.assertAlmostEqual(c / 180e-15, 1, places=9)
        # the pair named the other way round gives the same
        c2, _ = model_fit.node_pair(mims, caps, "b", "a", size, 50e-15)
        self.assertAlmostEqual(c2, c, places=20)

    def test_missing_or_wrong(self):
        with self.assertRaises(MeasureError):
            model_fit.subcircuit(self.TEXT, "iselp_core")
        with self.assertRaises(MeasureError):
            model_fit.subcircuit(".subckt core a b\nC1 a b 1p\n", "core")  # no .ends
        mims, caps = model_fit.passive_caps(model_fit.subcircuit(self.TEXT, "core"))
        with self.assertRaises(MeasureError):  # no unit between q and a
            model_fit.unit_size(mims, "q", "a")
        with self.assertRaises(MeasureError):  # a MIM of another size on the pair
            model_fit.node_pair(mims + [("a", "vssa", 7.0, 7.0)], caps, "a", "b", (5.0, 5.0), 50e-15)
        with self.assertRaises(MeasureError):
            model_fit.passive_caps(["C1 a b"])
        with self.assertRaises(MeasureError):
            model_fit.passive_caps(["X1 a b sky130_fd_pr__cap_mim_m3_1 w=5"])


class SettlingTau(unittest.TestCase):
    def test_known_answer(self):
        t = np.arange(0, 20e-6, 5e-9)
        y = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / 0.4e-6))
        self.assertAlmostEqual(model_fit.settling_tau(t, y, 2e-6, 12e-6) / 0.4e-6, 1, delta=0.01)
        # a second, smaller step at 12 us: the band is a share of the step, not of the final value
        y2 = y + np.where(t < 12e-6, 0.0, 0.25 * (1 - np.exp(-(t - 12e-6) / 0.2e-6)))
        self.assertAlmostEqual(model_fit.settling_tau(t, y2, 12e-6, 20e-6) / 0.2e-6, 1, delta=0.02)
        # a falling step
        self.assertAlmostEqual(model_fit.settling_tau(t, 2 - y2, 12e-6, 20e-6) / 0.2e-6, 1, delta=0.02)

    def test_outside_or_flat(self):
        t = np.arange(0, 10e-6, 5e-9)
        with self.assertRaises(MeasureError):
            model_fit.settling_tau(t, np.ones(len(t)), 12e-6, 20e-6)
        with self.assertRaises(MeasureError):
            model_fit.settling_tau(t, np.ones(len(t)), 2e-6, 10e-6)


class BenchHelpers(unittest.TestCase):
    def test_code_params(self):
        self.assertEqual(model_bench.code_params(19), ".param c5=0 c4=1 c3=0 c2=0 c1=1 c0=1")
        self.assertEqual(model_bench.code_params(40), ".param c5=1 c4=0 c3=1 c2=0 c1=0 c0=0")
        for code in (-1, 64):
            with self.assertRaises(MeasureError):
                model_bench.code_params(code)

    def test_parameter_file_round_trip(self):
        params = {name: float(k + 1) for k, name in enumerate(model_bench.NAMES)}
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "p.params")
            model_bench.write_parameters(path, params, ["a header"])
            self.assertEqual(model_bench.read_params(path), params)
            with self.assertRaises(MeasureError):  # a name missing
                model_bench.write_parameters(path, {k: v for k, v in params.items() if k != "c2"}, [])
            with self.assertRaises(MeasureError):  # an unknown name
                model_bench.write_parameters(path, params | {"c3": 1.0}, [])

    def test_interpolate(self):
        table = {0: {"fp": 50e6}, 32: {"fp": 70e6}, 63: {"fp": 80e6}}
        self.assertAlmostEqual(model_bench.interpolate(table, 16, "fp"), 60e6)
        self.assertAlmostEqual(model_bench.interpolate(table, 32, "fp"), 70e6)

    def test_response_of(self):
        f = np.concatenate(([5e4], 5e5 * 10 ** (np.arange(25) / 40)))  # the harness's sweep
        s = 2j * np.pi * f / (2 * np.pi * 1e6)
        h = 1 / (s * s + s / (1 / math.sqrt(2)) + 1)
        log = "lock_code = 21\n" + "".join(f"point {x:.6e} {y.real:.9e} {y.imag:.9e}\n" for x, y in zip(f, h)) + "done\n"
        found, fig = model_bench.response_of(log, "test")
        self.assertEqual(found["lock_code"], 21)
        self.assertAlmostEqual(fig["fc_hz"] / 1e6, 1, delta=0.002)
        with self.assertRaises(MeasureError):  # never reached its end
            model_bench.response_of(log.replace("done\n", ""), "test")
        with self.assertRaises(MeasureError):
            model_bench.response_of(log, "test", returncode=1)
        with self.assertRaises(MeasureError):
            model_bench.response_of(log.replace("point 5.0", "point x5.0", 1).replace("point x5.0", "point 5.0e", 1), "test")
        with self.assertRaises(MeasureError):
            model_bench.response_of("error: no lock after 1600 clocks\ndone\n", "test")


class ModelInIcarus(unittest.TestCase):
    """The model's harness at a fixed code: the known parameter set's f0 and Q, and bad files."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp(prefix="iselp_model_test_")
        cls.compiled = model_bench.compile_model(cls.tmp)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def run_model(self, params_text, code=20):
        path = os.path.join(self.tmp, "p.params")
        with open(path, "w") as stream:
            stream.write(params_text)
        return model_bench.model_run(self.tmp, self.compiled, path, "test", ["+mode=code", f"+code={code}"])

    def test_known_answer(self):
        _, fig = self.run_model((CASES / "known.params").read_text())
        self.assertAlmostEqual(fig["f0_hz"] / 787.8e3, 1, delta=0.01)
        self.assertAlmostEqual(fig["q"] / 0.7071, 1, delta=0.02)

    def test_bad_files(self):
        text = (CASES / "known.params").read_text()
        for bad in (text.replace("c2 = 1e-12\n", ""), text + "c3 = 1e-12\n", text.replace("c2 = 1e-12", "c2 1e-12"),
                    text.replace("fp = 150e6", "fp = 900e6")):
            with self.assertRaises(MeasureError):
                self.run_model(bad)


if __name__ == "__main__":
    unittest.main()
