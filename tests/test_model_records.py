"""Known answers for the model records' measurement code (meas/model_records.py); the long records
themselves are `make record-model-...`, not run here."""

import math
import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

from meas import MeasureError, model_records as mr

TT = mr.CASES / "iselp_tt.params"


def ideal(fc_hz=1e6, q=1 / math.sqrt(2), gm=8e-6):
    """A parameter set whose filter is an ideal biquad (A0 and fp far out): w0 = Gm / sqrt(C1 C2),
    Q = sqrt(C2 / C1) with GmB = GmA, at code 0 (n0 carries the whole Gm)."""
    p = mr.read_params(TT)
    w0 = 2 * math.pi * fc_hz
    c1 = gm / (w0 * q)
    p.update(gm_unit=gm / 100, n0=100.0, dac_curv=0.0, gmb_ratio=1.0, a0=1e12, fp=1e15, c1=c1, c2=c1 * q * q)
    return p


def log_of(tones, values="lock_code = 20\nt_lock_us = 25.5938\nrange_err = 0\n", end="done\n"):
    text = values
    for k, (vpp, samples) in enumerate(tones):
        text += f"tone {k} {vpp:.9e} 1.000000000e+05 30000 10 {len(samples)}\n"
        text += "".join(f"s {v:.12e}\n" for v in samples)
    return text + end


class Params(unittest.TestCase):
    def test_project_sets(self):
        for corner in mr.CORNERS:
            p = mr.read_params(mr.CASES / f"iselp_{corner}.params")
            self.assertEqual(set(p), set(mr.NAMES))
        self.assertAlmostEqual(mr.read_params(TT)["vl"], 0.0978348523)

    def test_missing_or_garbled(self):
        good = TT.read_text()
        a0 = re.search(r"^a0 = .*$", good, re.M).group(0)
        cases = {"missing": None, "garbled": good + "vl 0.1\n", "unknown": good + "vl2 = 0.1\n",
                 "twice": good + "vl = 0.1\n", "short": good.replace("fp = ", "# fp = "),
                 "nan": good.replace(a0, "a0 = nan"), "word": good.replace(a0, "a0 = big")}
        with tempfile.TemporaryDirectory() as tmp:
            for name, text in cases.items():
                path = Path(tmp, f"{name}.params")
                if text is not None:
                    path.write_text(text)
                with self.subTest(name), self.assertRaises(MeasureError):
                    mr.read_params(path)

    def test_draws(self):
        base = mr.read_params(TT)
        got = mr.apply_draw(base, {"vos_cmp": 2.0, "gmr_ratio": -1.0, "c_r": 1.0})
        self.assertAlmostEqual(got["vos_cmp"], 2 * 0.73e-3)
        self.assertAlmostEqual(got["gmr_ratio"], base["gmr_ratio"] * 0.95)
        plates = base["c_rh"] * mr.MISMATCH["c_r"][1]
        self.assertAlmostEqual(got["c_rh"], base["c_rh"] + plates, delta=1e-20)
        self.assertAlmostEqual(got["c_r"], base["c_r"] + plates, delta=1e-20)
        self.assertEqual(got["c1"], base["c1"])
        with self.assertRaises(MeasureError):
            mr.apply_draw(base, {"vl": 1.0})


class Lowpass(unittest.TestCase):
    def test_ideal_butterworth(self):
        got = mr.lowpass(ideal(), 0)
        self.assertAlmostEqual(got["fc_hz"] / 1e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(got["f0_hz"] / 1e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(got["q"], 0.7071, delta=1e-4)
        self.assertAlmostEqual(got["h0_db"], 0.0, delta=1e-6)

    def test_twice_the_capacitance_and_q_one(self):
        p = ideal()
        p.update(c1=2 * p["c1"], c2=2 * p["c2"])
        self.assertAlmostEqual(mr.lowpass(p, 0)["fc_hz"] / 1e6, 0.5, delta=1e-4)
        # Q = 1: the -3 dB point lies 1.272 times above f0
        got = mr.lowpass(ideal(q=1.0), 0)
        self.assertAlmostEqual(got["fc_hz"] / got["f0_hz"], 1.2720, delta=1e-3)
        self.assertAlmostEqual(got["q"], 1.0, delta=1e-4)

    def test_code_and_pair_b(self):
        p = ideal()
        p.update(gm_unit=p["gm_unit"] * 100 / 120, n0=100.0)      # Gm at code 20 = the ideal's
        self.assertAlmostEqual(mr.lowpass(p, 20)["fc_hz"] / 1e6, 1.0, delta=1e-4)
        self.assertAlmostEqual(mr.lowpass(p, 0)["fc_hz"] / 1e6, 100 / 120, delta=1e-4)
        # pair B twice pair A: Q / sqrt(2), f0 * sqrt(2)
        p = ideal()
        p["gmb_ratio"] = 2.0
        got = mr.lowpass(p, 0)
        self.assertAlmostEqual(got["q"], 0.5, delta=1e-3)
        self.assertAlmostEqual(got["f0_hz"] / 1e6, math.sqrt(2), delta=1e-3)

    def test_against_the_model_bench(self):
        # the model bench's simulated sweep at tt, code 20 (the run that wrote iselp_tt.params, in
        # the CI run of commit 81b5d4c): fc_model_mhz = 0.983484
        self.assertAlmostEqual(mr.lowpass(mr.read_params(TT), 20)["fc_hz"] / 1e6, 0.983484, delta=0.002)

    def test_code_outside(self):
        for code in (-1, 64):
            with self.assertRaises(MeasureError):
                mr.lowpass(mr.read_params(TT), code)


class Log(unittest.TestCase):
    def test_two_tones(self):
        values, tones = mr.parse_log(log_of([(0.06, [0.0, 1e-3, -2e-3]), (0.3, [5e-3])]))
        self.assertEqual(values["lock_code"], 20)
        self.assertEqual([t[0]["vpp"] for t in tones], [0.06, 0.3])
        np.testing.assert_allclose(tones[0][1], [0.0, 1e-3, -2e-3])
        self.assertEqual(tones[1][0]["n"], 1)

    def test_failed_or_garbled(self):
        good = log_of([(0.06, [0.0, 1e-3])])
        cases = {"no done": good.replace("done\n", ""), "error": "error: no lock after 1600 clocks\ndone\n",
                 "short": good.replace("s 1.000000000000e-03\n", ""), "garbled sample": good.replace("s 1.0", "s x1.0"),
                 "garbled header": good.replace("tone 0", "tone zero"), "fatal": "FATAL: iselp_model: no file\ndone\n",
                 "orphan sample": "s 1.0\ndone\n", "empty": ""}
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                mr.parse_log(text)


def record(f=1e5, ts_ns=10, periods=2, h=((1, 0.03, 0.0),), dc=0.0):
    """Samples of sum a sin(k w t + ph) over whole periods and one sample."""
    n = int(round(periods / (f * ts_ns * 1e-9))) + 1
    t = np.arange(n) * ts_ns * 1e-9
    return dc + sum(a * np.sin(2 * np.pi * k * f * t + ph) for k, a, ph in h)


class Thd(unittest.TestCase):
    def test_known_harmonics(self):
        y = record(h=((1, 0.03, 0.3), (2, 0.03 * 0.005, 1.0), (3, 0.03 * 0.01, -0.4)), dc=1e-3)
        ratio, amps = mr.tone_thd(y, 1e5, 10)
        self.assertAlmostEqual(ratio, math.hypot(0.005, 0.01), delta=1e-6)
        self.assertAlmostEqual(amps[0], 0.03, delta=1e-9)
        self.assertAlmostEqual(amps[2] / amps[0], 0.01, delta=1e-7)
        # twice the third harmonic, twice the THD's share of it
        y = record(h=((1, 0.03, 0.0), (3, 0.03 * 0.02, 0.0)))
        self.assertAlmostEqual(mr.tone_thd(y, 1e5, 10)[0], 0.02, delta=1e-6)

    def test_record_not_whole(self):
        y = record()
        with self.assertRaises(MeasureError):
            mr.tone_thd(y[:-7], 1e5, 10)                 # not whole periods
        with self.assertRaises(MeasureError):
            mr.tone_thd(y, 1e5, 3)                       # 3 ns does not divide 10 us
        with self.assertRaises(MeasureError):
            mr.tone_thd(np.where(np.arange(len(y)) == 5, np.nan, y), 1e5, 10)

    def test_input_at_one_percent(self):
        vpp = np.array([0.02, 0.05, 0.1, 0.2, 0.5])
        ratio = 0.01 * (vpp / 0.1234) ** 2             # THD of a third-order law
        self.assertAlmostEqual(mr.vpp_at(vpp, ratio), 0.1234, delta=1e-9)
        self.assertAlmostEqual(mr.vpp_at(vpp, ratio * 4), 0.1234 / 2, delta=1e-9)

    def test_input_at_one_percent_fails(self):
        vpp = np.array([0.02, 0.05, 0.1])
        for ratio in ([0.001, 0.002, 0.005], [0.02, 0.03, 0.05]):
            with self.subTest(ratio), self.assertRaises(MeasureError):
                mr.vpp_at(vpp, ratio)
        with self.assertRaises(MeasureError):                 # a falling sweep
            mr.vpp_at(vpp[::-1], [0.05, 0.01, 0.001])
        with self.assertRaises(MeasureError):
            mr.vpp_at([0.1], [0.02])


class Spectrum(unittest.TestCase):
    def test_coherent_tone(self):
        f, m = mr.coherent(1e5, 2 ** 16, 20e-9)
        self.assertEqual(m, 131)
        self.assertAlmostEqual(f, 131 / (2 ** 16 * 20e-9))
        f, m = mr.coherent(1e5, 2 ** 16, 64 / (1e5 * 2 ** 16))  # exactly 64 periods: an odd neighbour
        self.assertIn(m, (63, 65))
        for args in ((3e7, 2 ** 16, 20e-9), (1e5, 4, 20e-9)):
            with self.subTest(args), self.assertRaises(MeasureError):
                mr.coherent(*args)

    def synth(self, n, m, h):
        k = np.arange(n)
        return sum(a * np.cos(2 * np.pi * j * m * k / n + 0.1 * j) for j, a in h)

    def test_harmonics_and_sfdr_both_orders(self):
        n, m = 4096, 131
        got = mr.spectrum(self.synth(n, m, ((1, 0.03), (2, 0.03e-3), (3, 0.03e-2))), m)
        self.assertAlmostEqual(got["a1"], 0.03, delta=1e-12)
        self.assertAlmostEqual(got["hd_dbc"][2], -60.0, delta=1e-6)
        self.assertAlmostEqual(got["hd_dbc"][3], -40.0, delta=1e-6)
        self.assertAlmostEqual(got["sfdr_db"], 40.0, delta=1e-6)
        self.assertEqual(got["spur_bin"], 3 * m)
        self.assertAlmostEqual(got["thd"], math.hypot(1e-3, 1e-2), delta=1e-9)
        got = mr.spectrum(self.synth(n, m, ((1, 0.03), (2, 0.03e-2), (3, 0.03e-3))), m)
        self.assertAlmostEqual(got["sfdr_db"], 40.0, delta=1e-6)
        self.assertEqual(got["spur_bin"], 2 * m)

    def test_folded_harmonic_and_dc(self):
        n, m = 1024, 201                                    # 3 m = 603 folds to bin 421
        got = mr.spectrum(self.synth(n, m, ((1, 1.0), (3, 0.01))) + 0.5, m)
        self.assertAlmostEqual(got["hd_dbc"][3], -40.0, delta=1e-6)
        self.assertEqual(got["spur_bin"], n - 3 * m)
        self.assertAlmostEqual(got["dc"], 0.5, delta=1e-12)
        self.assertAlmostEqual(got["sfdr_db"], 40.0, delta=1e-6)   # DC is not a spur

    def test_not_that_tone(self):
        n = 4096
        with self.assertRaises(MeasureError):
            mr.spectrum(self.synth(n, 129, ((1, 0.03),)), 131)
        with self.assertRaises(MeasureError):
            mr.spectrum(np.zeros(n), 131)
        with self.assertRaises(MeasureError):
            mr.spectrum(self.synth(n, 131, ((1, 0.03),)), 2048)


class Statistics(unittest.TestCase):
    def test_spread_worst_both_orders(self):
        for fc, worst in (([0.97e6, 1.04e6], 1.04e6), ([1.03e6, 0.96e6], 0.96e6), ([0.94e6, 1.02e6], 0.94e6)):
            with self.subTest(fc):
                self.assertEqual(mr.spread(fc)["worst"], worst)
                self.assertEqual(mr.spread(fc[::-1])["worst"], worst)
        st = mr.spread([0.9e6, 1.0e6, 1.1e6, 1.0e6])
        self.assertAlmostEqual(st["mean"], 1e6)
        self.assertAlmostEqual(st["sigma"], math.sqrt(0.02e12 / 3))
        self.assertEqual(st["outside"], 0.5)
        with self.assertRaises(MeasureError):
            mr.spread([1e6])

    def test_shares(self):
        rng = np.random.default_rng(3)
        z = rng.standard_normal((2000, 3))
        err = 0.04 * z[:, 2] + 0.02 * z[:, 0] + 0.001 * rng.standard_normal(2000)
        sh, rest = mr.shares(z, err)
        self.assertAlmostEqual(sh[2], 0.8, delta=0.02)
        self.assertAlmostEqual(sh[0], 0.2, delta=0.02)
        self.assertAlmostEqual(sh[1], 0.0, delta=0.005)
        self.assertAlmostEqual(sum(sh) + rest, 1.0)
        with self.assertRaises(MeasureError):
            mr.shares(z[:3], err[:3])
        with self.assertRaises(MeasureError):
            mr.shares(z, np.zeros(2000))

    def test_temperature_runs(self):
        with tempfile.TemporaryDirectory() as tmp:
            for name in ("tt_temp_-40.0", "ff_hot_temp_85.0", "ss_cold_temp_27.0"):
                Path(tmp, "spec", "model", name).mkdir(parents=True)
                Path(tmp, "spec", "model", name, "model.params").write_text(TT.read_text())
            Path(tmp, "spec", "model", "tt_temp_85.0").mkdir()           # a run that left no parameters
            runs = mr.temp_runs(tmp)
            self.assertEqual(set(runs), {("tt", -40.0), ("ff_hot", 85.0), ("ss_cold", 27.0)})
            with self.assertRaises(MeasureError):
                mr.temp_runs(Path(tmp, "spec"))


class Harness(unittest.TestCase):
    """The harness itself, short: the search at tt's set (about 2 s), and a garbled tone line."""

    def test_lock_and_garbled_tone(self):
        with tempfile.TemporaryDirectory() as tmp:
            compiled = mr.compile_harness(tmp)
            values, tones = mr.run_harness(compiled, mr.read_params(TT), tmp, "cal", ["+mode=cal"])
            self.assertEqual(mr.lock(values, "cal"), (20, 0, values["t_lock_us"]))
            self.assertEqual(tones, [])
            Path(tmp, "tones.txt").write_text("0.06 1e5 -5 10 11\n")
            with self.assertRaises(MeasureError):
                mr.run_harness(compiled, mr.read_params(TT), tmp, "bad", ["+mode=tones", f"+tones={tmp}/tones.txt"])


if __name__ == "__main__":
    unittest.main()
