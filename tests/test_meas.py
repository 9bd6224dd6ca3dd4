"""Known answers for ISELP's measurement code (meas/)."""

import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from meas import MeasureError, loopgain, response, settle, thd, trace, wrdata


def biquad(f, f0, q, gain=1.0):
    s = 1j * f / f0
    return gain / (s * s + s / q + 1)


FREQ = np.logspace(3, 8, 501)


class Response(unittest.TestCase):
    def test_butterworth_at_1mhz(self):
        got = response.lowpass(FREQ, biquad(FREQ, 1e6, 1 / np.sqrt(2)))
        self.assertAlmostEqual(got["fc_hz"] / 1e6, 1.0, delta=0.002)
        self.assertAlmostEqual(got["f0_hz"] / 1e6, 1.0, delta=0.002)
        self.assertAlmostEqual(got["q"], 0.7071, delta=0.002)
        self.assertAlmostEqual(got["h0_db"], 0.0, delta=0.01)

    def test_twice_the_frequency_and_another_q(self):
        got = response.lowpass(FREQ, biquad(FREQ, 2e6, 1.0, gain=0.5))
        # A Q = 1 biquad's -3 dB point lies 1.272 times above f0.
        self.assertAlmostEqual(got["fc_hz"] / 2e6, 1.2720, delta=0.003)
        self.assertAlmostEqual(got["f0_hz"] / 2e6, 1.0, delta=0.002)
        self.assertAlmostEqual(got["q"], 1.0, delta=0.003)
        self.assertAlmostEqual(got["h0_db"], -6.02, delta=0.01)

    def test_inverted_response_fails(self):
        with self.assertRaises(MeasureError):
            response.lowpass(FREQ, -biquad(FREQ, 1e6, 0.707))

    def test_sweep_that_starts_near_the_cutoff(self):
        # The phase reference is DC (0 degrees), not the sweep's first point.
        f = np.logspace(4, 7.3, 300)
        got = response.lowpass(f, biquad(f, 1e6, 1 / np.sqrt(2)))
        self.assertAlmostEqual(got["f0_hz"] / 1e6, 1.0, delta=0.001)
        self.assertAlmostEqual(got["q"], 0.7071, delta=0.001)

    def test_sweep_that_ends_before_the_cutoff_fails(self):
        f = np.logspace(3, 5, 50)
        with self.assertRaises(MeasureError):
            response.lowpass(f, biquad(f, 1e6, 0.707))


class Settling(unittest.TestCase):
    t = np.linspace(0, 20e-6, 20001)

    def test_first_order_step(self):
        tau, t0 = 0.5e-6, 2e-6
        y = np.where(self.t < t0, 0.0, 0.03 * (1 - np.exp(-(self.t - t0) / tau)))
        got, final = settle.settling_time(self.t, y, t0, 0.01)
        self.assertAlmostEqual(got / (tau * np.log(100)), 1.0, delta=0.01)
        self.assertAlmostEqual(final, 0.03, delta=1e-6)

    def test_twice_the_time_constant(self):
        t0 = 2e-6
        y = np.where(self.t < t0, 0.0, 1 - np.exp(-(self.t - t0) / 1e-6))
        got, _ = settle.settling_time(self.t, y, t0, 0.01)
        self.assertAlmostEqual(got / (1e-6 * np.log(100)), 1.0, delta=0.01)

    def test_negative_step_from_above_gives_the_same_time(self):
        tau, t0 = 0.5e-6, 2e-6
        up = np.where(self.t < t0, 0.0, 0.03 * (1 - np.exp(-(self.t - t0) / tau)))
        down = -up
        self.assertAlmostEqual(settle.settling_time(self.t, up, t0)[0], settle.settling_time(self.t, down, t0)[0], delta=1e-9)

    def test_ringing_counts_the_last_excursion(self):
        t0, tau, f = 1e-6, 1e-6, 2e6
        y = np.where(self.t < t0, 0.0, 1 - np.exp(-(self.t - t0) / tau) * np.cos(2 * np.pi * f * (self.t - t0)))
        got, _ = settle.settling_time(self.t, y, t0, 0.01)
        # The envelope reaches 1% at 4.6 tau; the last peak above the band is a little earlier.
        self.assertGreater(got, 3.8e-6)
        self.assertLess(got, 4.61e-6)

    def test_absolute_band(self):
        # a bias node falling by 0.8 V from 1.8 V: 2 mV of 0.8 V after tau * ln(400)
        tau, t0 = 0.3e-6, 2e-6
        y = np.where(self.t < t0, 1.8, 1.0 + 0.8 * np.exp(-np.maximum(self.t - t0, 0) / tau))
        got, final = settle.settling_time(self.t, y, t0, band=2e-3)
        self.assertAlmostEqual(got / (tau * np.log(400)), 1.0, delta=0.01)
        self.assertAlmostEqual(final, 1.0, delta=1e-6)

    def test_record_that_ends_unsettled_fails(self):
        y = self.t / self.t[-1]
        with self.assertRaises(MeasureError):
            settle.settling_time(self.t, y, 1e-6)

    def test_step_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            settle.settling_time(self.t, np.ones_like(self.t), 30e-6)


class Distortion(unittest.TestCase):
    def record(self, h2, h3, f=100e3):
        t = np.sort(np.concatenate([np.linspace(0, 30e-6, 4000), np.random.default_rng(1).uniform(0, 30e-6, 500)]))
        w = 2 * np.pi * f * t
        return t, 0.6 + 0.03 * (np.sin(w) + h2 * np.sin(2 * w + 0.3) + h3 * np.sin(3 * w + 1.1))

    def test_one_percent_third(self):
        t, y = self.record(0.0, 0.01)
        self.assertAlmostEqual(thd.thd(t, y, 100e3, 10e-6, 2), 0.01, delta=2e-4)

    def test_second_and_third_add_in_rss(self):
        t, y = self.record(0.006, 0.008)
        self.assertAlmostEqual(thd.thd(t, y, 100e3, 10e-6, 2), 0.01, delta=2e-4)

    def test_clean_sine(self):
        t, y = self.record(0.0, 0.0)
        self.assertLess(thd.thd(t, y, 100e3, 10e-6, 2), 1e-4)

    def test_window_past_the_record_fails(self):
        t, y = self.record(0.0, 0.01)
        with self.assertRaises(MeasureError):
            thd.thd(t, y, 100e3, 20e-6, 2)

    def test_part_period_window_fails(self):
        t, y = self.record(0.0, 0.01)
        with self.assertRaises(MeasureError):
            thd.thd(t, y, 100e3, 10e-6, 1.5)


def two_pole_loop(f, dc=100.0, p1=159e3, p2=15.9e6):
    return dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def analytic_margin(dc, p1, p2):
    """(phase margin, unity-gain frequency) of dc/((1+s/p1)(1+s/p2)), from |T|^2 = 1 solved."""
    # dc^2 = (1 + x/p1^2)(1 + x/p2^2) with x = f^2: a quadratic in x.
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - dc**2
    fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2)), fu


class LoopGain(unittest.TestCase):
    def probe_runs(self, f, yx, yy, k):
        """B and C that the probe's two runs give on a node with driver admittance yx,
        transfer admittance k from y to x, and load admittance yy (KCL solved directly)."""
        b, c = [], []
        for a, d, kk in zip(yx, yy, k):
            # unknowns v_x, v_y; rows: KCL at x (driver, injected current, probe current), probe law
            m = np.array([[-a, kk - d], [1, -1]], dtype=complex)
            v1 = np.linalg.solve(m, [0, 1])      # run 1: tian_v = 1
            v2 = np.linalg.solve(m, [-1, 0])     # run 2: tian_i = 1
            b.append(v1[0])
            c.append(d * v2[1])
        return np.array(b), np.array(c)

    def test_tian_gives_the_loop_gain_of_a_loaded_node(self):
        f = np.logspace(3, 8, 101)
        yx = 1 / 200e3 + 2j * np.pi * f * 4e-12
        yy = 1 / 300e3 + 2j * np.pi * f * 6e-12
        k = -1e-3 / (1 + 1j * f / 20e6)
        b, c = self.probe_runs(f, yx, yy, k)
        np.testing.assert_allclose(loopgain.tian(b, c), -k / (yx + yy), rtol=1e-9)

    def test_margin_of_two_pole_loop(self):
        f = np.logspace(3, 9, 1201)
        pm, fu = loopgain.phase_margin(f, two_pole_loop(f))
        want_pm, want_fu = analytic_margin(100.0, 159e3, 15.9e6)
        self.assertAlmostEqual(pm, want_pm, delta=0.3)
        self.assertAlmostEqual(fu / want_fu, 1.0, delta=0.005)

    def test_margin_of_lower_margin_loop(self):
        f = np.logspace(3, 9, 1201)
        pm, _ = loopgain.phase_margin(f, two_pole_loop(f, 1000.0))
        self.assertAlmostEqual(pm, analytic_margin(1000.0, 159e3, 15.9e6)[0], delta=0.3)

    def test_positive_feedback_fails(self):
        f = np.logspace(3, 9, 101)
        with self.assertRaises(MeasureError):
            loopgain.phase_margin(f, -two_pole_loop(f))

    def test_loop_that_never_reaches_unity_fails(self):
        f = np.logspace(3, 5, 101)
        with self.assertRaises(MeasureError):
            loopgain.phase_margin(f, two_pole_loop(f))

    def test_ngspice_probe_orientation(self):
        """The probe lines of the decks, in ngspice, on a two-stage loop with a known gain."""
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        deck = """* Tian probe on a known loop: T = g1*Zp * g2*Zn
gm1 0 p y 0 1m
rp p 0 10k
cp p 0 1p
gm2 x 0 p 0 0.1m
rn x 0 200k
cn x 0 5p
ry y 0 200k
cy y 0 5p
vprobe x y dc 0 ac {tian_v}
iprobe 0 x dc 0 ac {tian_i}
.param tian_v=1 tian_i=0
.control
set num_threads=1
ac dec 50 1k 1g
wrdata run1.dat v(x)
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 50 1k 1g
wrdata run2.dat i(vprobe)
.endc
.end
"""
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "loop.sp"), "w") as stream:
                stream.write(deck)
            done = subprocess.run([ngspice, "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
            self.assertEqual(done.returncode, 0, done.stdout[-500:])
            f, (b,) = wrdata.read(os.path.join(folder, "run1.dat"), 1, True)
            f2, (c,) = wrdata.read(os.path.join(folder, "run2.dat"), 1, True)
        np.testing.assert_array_equal(f, f2)
        zp = 1 / (1 / 10e3 + 2j * np.pi * f * 1e-12)
        zn = 1 / (2 / 200e3 + 2j * np.pi * f * 10e-12)
        # A G element drives its current from n+ to n- through itself: gm1 puts g1*v(y) into p,
        # gm2 takes g2*v(p) out of x, so the loop inverts once and T = g1*Zp*g2*Zn > 0.
        expected = 1e-3 * zp * 0.1e-3 * zn
        # wrdata keeps 9 digits, and T comes from a difference of two such numbers: compare where
        # |T| > 0.01, which holds the unity-gain crossing.
        inside = np.abs(expected) > 0.01
        np.testing.assert_allclose(loopgain.tian(b, c)[inside], expected[inside], rtol=1e-5)
        self.assertAlmostEqual(loopgain.phase_margin(f, loopgain.tian(b, c))[0], loopgain.phase_margin(f, expected)[0], delta=0.01)


class Reader(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_real_and_complex(self):
        x, (a, b) = wrdata.read(self.write("0 1 0 2\n1 3 1 4\n"), 2)
        np.testing.assert_array_equal(b, [2, 4])
        x, (h,) = wrdata.read(self.write("1e3 1 -1\n1e4 0.5 -0.5\n"), 1, True)
        self.assertEqual(h[1], 0.5 - 0.5j)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            wrdata.read("/nonexistent/iselp.dat", 1)

    def test_garbled_rows_fail(self):
        for text in ["", "0 1 0\n", "0 1\n1 x\n", "0 1 1 2\n1 3 1 4\n", "0 nan\n1 2\n", "1 1\n0 2\n"]:
            with self.subTest(text=text), self.assertRaises(MeasureError):
                wrdata.read(self.write(text), 2 if text.count(" ") > 2 else 1)


if __name__ == "__main__":
    unittest.main()


class Noise(unittest.TestCase):
    def test_white_density(self):
        from meas import noise
        f = np.logspace(3, 6, 61)
        got = noise.integrated_rms(f, np.full(len(f), 100e-9))
        self.assertAlmostEqual(got / (100e-9 * np.sqrt(1e6 - 1e3)), 1.0, delta=0.002)

    def test_flicker_density_and_twice_the_level(self):
        from meas import noise
        f = np.logspace(3, 6, 61)
        k = 1e-6
        got = noise.integrated_rms(f, k / np.sqrt(f))
        self.assertAlmostEqual(got / (k * np.sqrt(np.log(1000))), 1.0, delta=0.002)
        self.assertAlmostEqual(noise.integrated_rms(f, 2 * k / np.sqrt(f)) / got, 2.0, delta=1e-9)

    def test_bad_spectrum_fails(self):
        from meas import noise
        with self.assertRaises(MeasureError):
            noise.integrated_rms([1e3, 1e3, 1e4], [1, 1, 1])
        with self.assertRaises(MeasureError):
            noise.integrated_rms([1e3, 1e4], [1, -1])

    def test_shares_in_both_orders(self):
        from meas import noise
        lines = ["inoise_total = 1.0e-04",
                 "inoise_total.m.x1.xa.msky130_fd_pr__nfet_01v8 = 8.0e-05",
                 "inoise_total.m.x1.xa.msky130_fd_pr__nfet_01v8.id = 7.0e-05",
                 "inoise_total_r.x1.xr.rbody = 3.0e-05",
                 "inoise_total_r.x1.xr.rhead = 4.0e-05",
                 "inoise_total_d.x1.xd.dsky130_fd_pr__model__parasitic__diode_pd2nw = 1.0e-05",
                 "inoise_total_d.x1.xd.dsky130_fd_pr__model__parasitic__diode_pd2nw_id = 1.0e-05"]
        for order in (lines, lines[:1] + lines[:0:-1]):
            total, got = noise.shares("\n".join(order))
            self.assertEqual(total, 1e-4)
            self.assertEqual([device for device, _ in got], ["x1.xa", "x1.xr", "x1.xd"])
            self.assertAlmostEqual(got[0][1], 0.64)
            self.assertAlmostEqual(got[1][1], 0.25)   # head and body of one resistor add in power
            self.assertAlmostEqual(got[2][1], 0.01)

    def test_garbled_dump_fails(self):
        from meas import noise
        for text in ["", "inoise_total = 1e-4\n", "inoise_total = x\n", "no equals sign\n"]:
            with self.subTest(text=text), self.assertRaises(MeasureError):
                noise.shares(text)


class Trace(unittest.TestCase):
    """meas.trace: decisions against the plates (design review WR-1)."""
    t = np.linspace(0, 10e-6, 10001)

    def record(self, plates_at_fire, answers):
        """cmp_clk pulses of 0.5 us from 1, 3, 5 ... us; plates steady within each 2 us slot at the
        given voltages; cmp settling to the given answers 0.1 us after each pulse starts."""
        clk = np.zeros_like(self.t)
        plates = np.zeros_like(self.t)
        cmp = np.zeros_like(self.t)
        for k, (volts, answer) in enumerate(zip(plates_at_fire, answers)):
            start = 1e-6 + 2e-6 * k
            clk[(self.t >= start) & (self.t < start + 0.5e-6)] = 1.8
            plates[(self.t >= start - 1e-6) & (self.t < start + 1e-6)] = volts
            cmp[(self.t >= start + 0.1e-6) & (self.t < start + 2e-6)] = 1.8 * answer
        return self.t, plates, clk, cmp

    def test_right_wrong_and_near(self):
        rows = trace.decisions(*self.record([5e-3, -5e-3, 2e-3, 0.5e-3], [1, 1, 0, 0]), level=0.9)
        self.assertEqual([row[3] for row in rows], ["right", "wrong", "wrong", "near"])
        self.assertEqual([row[2] for row in rows], [1, 1, 0, 0])
        self.assertAlmostEqual(rows[0][0] * 1e6, 1.0, delta=0.002)
        self.assertAlmostEqual(rows[1][1] * 1e3, -5.0, delta=1e-6)
        got = trace.figures(rows)
        self.assertEqual((got["decisions"], got["wrong_decisions"]), (4, 2))
        self.assertAlmostEqual(got["min_right_mv"], 5.0, delta=1e-6)

    def test_sign_is_not_swapped(self):
        # the same plates read the other way round: every verdict flips
        rows = trace.decisions(*self.record([5e-3, -5e-3], [0, 0]), level=0.9)
        self.assertEqual([row[3] for row in rows], ["wrong", "right"])

    def test_smallest_right_margin_in_both_orders(self):
        for volts in ([3e-3, -8e-3], [-8e-3, 3e-3]):
            rows = trace.decisions(*self.record(volts, [int(v > 0) for v in volts]), level=0.9)
            self.assertAlmostEqual(trace.figures(rows)["min_right_mv"], 3.0, delta=1e-6)

    def test_no_pulse_or_an_open_pulse_fails(self):
        t, plates, clk, cmp = self.record([5e-3], [1])
        with self.assertRaises(MeasureError):
            trace.decisions(t, plates, np.zeros_like(t), cmp, level=0.9)
        with self.assertRaises(MeasureError):
            trace.decisions(t, plates, np.where(t > 9e-6, 1.8, 0.0), cmp, level=0.9)


class MainDeck(unittest.TestCase):
    """main's run 1 with its end moved for a slower recorded search (ISELP_CAL_END_US)."""

    def compose(self, bench, end, folder=None, root=None):
        from meas import main_bench
        root = root or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "ISELP_CAL_END_US": end}
        saved = {k: os.environ.get(k) for k in env}
        os.environ.update(env)
        try:
            with tempfile.TemporaryDirectory() as tmp:
                return main_bench.compose("t", "spice/iselp_cal_cosim.spice", bench, root, folder or tmp)
        finally:
            for k, v in saved.items():
                if v is None:
                    os.environ.pop(k)
                else:
                    os.environ[k] = v

    def test_end_moves_with_its_measures(self):
        deck = self.compose("benches/main_cal.sp", "40")
        self.assertIn(".tran 2n 40u", deck)
        self.assertIn("at=39.9u", deck)
        self.assertNotIn(".tran 2n 28u", deck)
        self.assertNotIn("at=27.9u", deck)

    def test_logic_linked_by_a_lowercase_name(self):
        # ngspice lowers the case of d_cosim's sim_args: the deck names the compiled logic by a
        # link in the run's folder, never by the project's path (here with capitals)
        real = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        with tempfile.TemporaryDirectory() as tmp:
            root = os.path.join(tmp, "Clone.ABC")
            os.makedirs(os.path.join(root, "build"))
            for sub in ("spice", "benches"):
                os.symlink(os.path.join(real, sub), os.path.join(root, sub))
            vvp = os.path.join(root, "build", "iselp_cal_cosim.vvp")
            open(vvp, "w").close()
            run_dir = os.path.join(tmp, "run")
            os.makedirs(run_dir)
            deck = self.compose("benches/main_cal.sp", "28", folder=run_dir, root=root)
            self.assertIn('sim_args=["./logic.vvp"]', deck)
            self.assertNotIn("$ROOT/build", deck)
            self.assertNotIn("Clone.ABC/build", deck)
            self.assertEqual(os.path.realpath(os.path.join(run_dir, "logic.vvp")), os.path.realpath(vvp))
            os.remove(vvp)  # no compiled logic: the deck can't be made
            with self.assertRaises(MeasureError):
                self.compose("benches/main_cal.sp", "28", folder=run_dir, root=root)

    def test_garbled_end_fails(self):
        with self.assertRaises(ValueError):
            self.compose("benches/main_cal.sp", "forty")
