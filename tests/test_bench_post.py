"""Known answers for the benches' post scripts (meas/bench_post.py) and meas/edges.py."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from meas import MeasureError, bench_post, edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_real(path, t, *vectors):
    with open(path, "w") as stream:
        for k in range(len(t)):
            stream.write(" ".join(f"{t[k]:.12e} {v[k]:.12e}" for v in vectors) + "\n")


def write_complex(path, f, *vectors):
    with open(path, "w") as stream:
        for k in range(len(f)):
            stream.write(" ".join(f"{f[k]:.9e} {v[k].real:.9e} {v[k].imag:.9e}" for v in vectors) + "\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(lambda: [os.unlink(os.path.join(self.folder, n)) for n in os.listdir(self.folder)] and os.rmdir(self.folder))

    def path(self, name):
        return os.path.join(self.folder, name)


class Edges(unittest.TestCase):
    t = np.linspace(0, 10e-6, 10001)

    def test_rising_and_falling_are_not_swapped(self):
        y = np.where((self.t > 2e-6) & (self.t < 6e-6), 1.8, 0.0)
        self.assertAlmostEqual(edges.edge(self.t, y, 0.9, rising=True) * 1e6, 2.0, delta=0.002)
        self.assertAlmostEqual(edges.edge(self.t, y, 0.9, rising=False) * 1e6, 6.0, delta=0.002)

    def test_first_and_last(self):
        y = np.where(((self.t % 4e-6) > 2e-6) & (self.t < 9e-6), 1.8, 0.0)
        self.assertAlmostEqual(edges.edge(self.t, y, 0.9, which=0) * 1e6, 2.0, delta=0.002)
        self.assertAlmostEqual(edges.edge(self.t, y, 0.9, which=-1) * 1e6, 6.0, delta=0.002)

    def test_no_edge_fails(self):
        with self.assertRaises(MeasureError):
            edges.edge(self.t, np.zeros_like(self.t), 0.9)

    def test_ramp_end(self):
        y = np.minimum(self.t / 5e-6, 1.0) * 1.8
        self.assertAlmostEqual(edges.reaches(self.t, y) * 1e6, 4.9995, delta=0.002)


class Main(Folder):
    def response(self, f0, q):
        f = np.logspace(4, 7.3, 300)
        s = 1j * f / f0
        out = 1 / (s * s + s / q + 1)
        write_complex(self.path("resp.dat"), f, out * 2, np.full(len(f), 2 + 0j))

    def test_butterworth(self):
        self.response(1e6, 1 / np.sqrt(2))
        got = bench_post.response_figures(self.folder)
        self.assertAlmostEqual(got["fc_mhz"], 1.0, delta=0.002)
        self.assertAlmostEqual(got["q"], 0.707, delta=0.002)

    def test_half_the_frequency(self):
        self.response(0.5e6, 1 / np.sqrt(2))
        self.assertAlmostEqual(bench_post.response_figures(self.folder)["fc_mhz"], 0.5, delta=0.001)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            bench_post.response_figures(self.folder)


class Replica(Folder):
    def setUp(self):
        super().setUp()
        f = np.logspace(4, 7.3, 300)
        s = 1j * f / 0.98e6
        write_complex(self.path("resp.dat"), f, 1 / (s * s + s * np.sqrt(2) + 1), np.ones(len(f), dtype=complex))

    def test_prediction_divides_by_the_ramp(self):
        for k, want in ((0.98, 1.0), (1.96, 0.5)):
            with open(self.path("run.log"), "w") as stream:
                stream.write(f"vth_v               =  2.99e-01\nramp_k              =  {k}\n")
            got = bench_post.replica_figures(self.folder)
            self.assertAlmostEqual(got["fc_core_mhz"], 0.98, delta=0.002)
            self.assertAlmostEqual(got["fc_pred_mhz"], want, delta=0.002)

    def test_missing_or_doubled_ramp_fails(self):
        for text in ["", "ramp_k = 1.0\nramp_k = 1.0\n", "ramp_k = failed\n", "ramp_k = 0.0\n"]:
            with open(self.path("run.log"), "w") as stream:
                stream.write(text)
            with self.subTest(text=text), self.assertRaises(MeasureError):
                bench_post.replica_figures(self.folder)


class Wake(Folder):
    def record(self, tau, t_locked=3e-6, tau_bias=0.2e-6):
        """A wake at 10 us: output settling with tau, the tail current with tau_bias from 1.2 uA
        towards 1.0 uA, locked rising t_locked after en."""
        t = np.linspace(0, 20e-6, 20001)
        en = np.where((t > 1e-6) & (t < 8e-6) | (t > 10e-6), 1.8, 0.0)
        out = np.where(t < 10e-6, 0.0, 0.03 * (1 - np.exp(-np.maximum(t - 10e-6, 0) / tau)))
        self.tail = np.where(t < 10e-6, 0.0, 1e-6 + 0.2e-6 * np.exp(-np.maximum(t - 10e-6, 0) / tau_bias))
        self.locked = np.where((t > 2e-6) & (t < 8e-6) | (t > 10e-6 + t_locked), 1.8, 0.0)
        return t, out, en

    def figures(self, *args, **kwargs):
        t, out, en = self.record(*args, **kwargs)
        write_real(self.path("wake.dat"), t, out, en, self.tail, self.locked)
        return bench_post.wake_figures(self.folder)

    def test_wake_counts_from_the_last_rising_edge(self):
        got = self.figures(0.5e-6)
        self.assertAlmostEqual(got["t_wake_us"], 0.5 * np.log(100), delta=0.01)
        # 1% of the final 1.0 uA: 0.2 uA * exp(-t / 0.2 us) = 0.01 uA
        self.assertAlmostEqual(got["t_bias_us"], 0.2 * np.log(20), delta=0.01)
        self.assertAlmostEqual(got["wake_final_mv"], 30.0, delta=0.01)
        self.assertAlmostEqual(got["t_locked_us"], 3.0, delta=0.01)

    def test_twice_the_time_constant(self):
        self.assertAlmostEqual(self.figures(1e-6)["t_wake_us"], np.log(100), delta=0.01)

    def test_ready_is_the_later_of_bias_and_locked(self):
        # locked after the bias: ready when locked rises, with the bias already within 1%
        late = self.figures(0.5e-6, t_locked=3e-6)
        self.assertAlmostEqual(late["t_ready_us"], 3.0, delta=0.01)
        self.assertLess(abs(late["bias_err_lock_pct"]), 0.1)
        # locked before the bias: ready when the bias is within 1%, and the error at locked shows it
        early = self.figures(0.5e-6, t_locked=0.2e-6, tau_bias=1e-6)
        self.assertAlmostEqual(early["t_ready_us"], np.log(20), delta=0.01)
        self.assertAlmostEqual(early["bias_err_lock_pct"], 20 * np.exp(-0.2), delta=0.05)

    def test_record_without_a_power_down_fails(self):
        t, out, _ = self.record(0.5e-6)
        write_real(self.path("wake.dat"), t, out, np.where(t > 1e-6, 1.8, 0.0), self.tail, self.locked)
        with self.assertRaises(MeasureError):
            bench_post.wake_figures(self.folder)

    def test_record_without_locked_after_the_wake_fails(self):
        t, out, en = self.record(0.5e-6)
        write_real(self.path("wake.dat"), t, out, en, self.tail, np.where(t < 8e-6, 1.8, 0.0))
        with self.assertRaises(MeasureError):
            bench_post.wake_figures(self.folder)

    def test_record_with_three_vectors_fails(self):
        t, out, en = self.record(0.5e-6)
        write_real(self.path("wake.dat"), t, out, en, self.tail)
        with self.assertRaises(MeasureError):
            bench_post.wake_figures(self.folder)


class Distortion(Folder):
    def test_markers_and_tone(self):
        t = np.linspace(0, 30e-6, 30001)
        w = 2 * np.pi * 100e3 * t
        out = 0.03 * (np.sin(w) + 0.004 * np.sin(3 * w))
        write_real(self.path("thd.dat"), t, out, np.full(len(t), 100e3), np.full(len(t), 10e-6), np.full(len(t), 2.0))
        self.assertAlmostEqual(bench_post.thd_figures(self.folder)["thd_pct"], 0.4, delta=0.01)

    def test_part_period_marker_fails(self):
        t = np.linspace(0, 30e-6, 3001)
        write_real(self.path("thd.dat"), t, np.sin(t), np.full(len(t), 100e3), np.full(len(t), 10e-6), np.full(len(t), 1.5))
        with self.assertRaises(MeasureError):
            bench_post.thd_figures(self.folder)


class Stability(Folder):
    def loop(self, name, dc, p2):
        f = np.logspace(3, 9, 601)
        t = dc / ((1 + 1j * f / 1e4) * (1 + 1j * f / p2))
        # probe runs of an ideal-driver node (Yx -> 0 limit is not needed: any b, c with T = (b-c)/(1-b+c))
        c = np.full(len(f), 0.25 + 0j)
        b = (t * (1 + c) + c) / (1 + t)
        write_complex(self.path(f"tian_{name}_run1.dat"), f, b)
        write_complex(self.path(f"tian_{name}_run2.dat"), f, c)

    def margins(self, first, second, log="Note: True gmin stepping completed\n"):
        self.loop("a", *first)
        self.loop("b", *second)
        with open(self.path("run.log"), "w") as stream:
            stream.write(log)
        return bench_post.stab_figures(self.folder)

    def test_worst_loop_in_both_orders(self):
        low, high = (1000.0, 5e6), (1000.0, 50e6)
        got = self.margins(low, high)
        self.assertLess(got["pm_a_deg"], got["pm_b_deg"])
        self.assertEqual(got["cmfb_pm_deg"], got["pm_a_deg"])
        for n in os.listdir(self.folder):
            os.unlink(self.path(n))
        got = self.margins(high, low)
        self.assertEqual(got["cmfb_pm_deg"], got["pm_b_deg"])

    def test_no_probe_data_fails(self):
        with open(self.path("run.log"), "w") as stream:
            stream.write("")
        with self.assertRaises(MeasureError):
            bench_post.stab_figures(self.folder)

    def test_transient_op_fails(self):
        with self.assertRaises(MeasureError):
            self.margins((1000.0, 5e6), (1000.0, 50e6), log="Warning: source stepping failed\nNote: Transient op started\n")

    def test_missing_log_fails(self):
        self.loop("a", 1000.0, 5e6)
        with self.assertRaises(MeasureError):
            bench_post.stab_figures(self.folder)


class Startup(Folder):
    def runs(self, tau_en, tau_ramp):
        t = np.linspace(0, 110e-6, 110001)
        en = np.where(t > 1e-6, 1.8, 0.0)
        i_en = np.where(t > 1e-6, 20e-6 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau_en)), 0.0)
        supply = np.minimum(t / 100e-6, 1.0) * 1.8
        i_ramp = np.where(t > 100e-6, 20e-6 * (1 - 0.5 * np.exp(-np.maximum(t - 100e-6, 0) / tau_ramp)), 10e-6)
        write_real(self.path("start_en.dat"), t, i_en, en)
        write_real(self.path("start_ramp.dat"), t, i_ramp, supply)
        return bench_post.startup_figures(self.folder)

    def test_worse_of_the_two_in_both_orders(self):
        a = self.runs(0.5e-6, 1e-6)
        self.assertAlmostEqual(a["t_start_en_us"], 0.5 * np.log(100), delta=0.02)
        # from the ramp's end (99.99 us, where the supply reaches 0.9999 of final)
        self.assertAlmostEqual(a["t_start_ramp_us"], np.log(50) + 0.01, delta=0.02)
        self.assertEqual(a["t_start_us"], a["t_start_ramp_us"])
        b = self.runs(1e-6, 0.5e-6)
        self.assertEqual(b["t_start_us"], b["t_start_en_us"])


class CommandLine(Folder):
    def test_prints_figures_and_fails_on_garbled_input(self):
        f = np.logspace(4, 7.3, 300)
        s = 1j * f / 1e6
        write_complex(self.path("resp.dat"), f, 1 / (s * s + s * np.sqrt(2) + 1), np.ones(len(f), dtype=complex))
        env = dict(os.environ, SIGNOFF_DIR=self.folder)
        done = subprocess.run([sys.executable, "-m", "meas.bench_post", "core"], cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertAlmostEqual(float(figures["fc_mhz"]), 1.0, delta=0.002)
        with open(self.path("resp.dat"), "a") as stream:
            stream.write("garbage\n")
        done = subprocess.run([sys.executable, "-m", "meas.bench_post", "core"], cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_without_run_folder_fails(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, "-m", "meas.bench_post", "core"], cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()


class MainBench(unittest.TestCase):
    """The main bench's own checks: figures read from a log, and run 2 against run 1."""

    def test_values_from_a_log(self):
        from meas import main_bench
        got = main_bench.values("t_lock_us           =  2.45325e+01\ncode = 3.2000000000e+01\nwhat = failed\n")
        self.assertEqual(got, {"t_lock_us": 24.5325, "code": 32.0})

    def test_missing_figure_fails(self):
        from meas import main_bench
        with self.assertRaises(MeasureError):
            main_bench.need({"code": 3.0}, ["code", "t_lock_us"], "run 1")

    def test_same_circuit(self):
        from meas import main_bench
        main_bench.check_same_circuit((32, 0.9735, 0.2), (32, 0.9736, 0.1))
        for second in [(31, 0.9735, 0.2), (33, 0.9735, 0.2), (32, 1.8, 0.2), (32, 0.9735, 1.2), (32, 0.9735, -0.4)]:
            with self.subTest(second=second), self.assertRaises(MeasureError):
                main_bench.check_same_circuit((32, 0.9735, 0.2), second)

    def test_another_temperature_checks_the_code_only(self):
        from meas import main_bench
        main_bench.check_same_circuit((32, 0.9735, 0.2), (32, 0.9, 3.0), same_temperature=False)
        with self.assertRaises(MeasureError):
            main_bench.check_same_circuit((32, 0.9735, 0.2), (31, 0.9735, 0.2), same_temperature=False)
