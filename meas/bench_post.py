"""Figures from the files that the whole-circuit benches write with wrdata.

Run by signoff after a bench's deck (`post` in signoff/iselp.toml), in the project's root, with
the run's folder in $SIGNOFF_DIR:

    python3 -m meas.bench_post core     resp.dat -> fc_mhz f0_mhz q h0_db (the core at a fixed code)
    python3 -m meas.bench_post wake     wake.dat -> t_wake_us t_bias_us t_locked_us t_ready_us bias_err_lock_pct
    python3 -m meas.bench_post thd      thd.dat  -> thd_pct
    python3 -m meas.bench_post stab     tian_*.dat, run.log -> pm_<loop>_deg ugf_<loop>_mhz cmfb_pm_deg
    python3 -m meas.bench_post startup  start_en.dat start_ramp.dat -> t_start_en_us t_start_ramp_us t_start_us
    python3 -m meas.bench_post replica  resp.dat, run.log's ramp_k -> fc_core_mhz fc_pred_mhz

It prints `name = value` lines and exits non-zero when a figure cannot be measured.
"""

import glob
import os
import re
import sys

import numpy as np

from . import MeasureError, edges, loopgain, response, settle, thd, wrdata


def _path(folder, name):
    return os.path.join(folder, name)


def response_figures(folder):
    """A filter's response: (v(voutp) - v(voutn)) over the differential input source."""
    f, (out, src) = wrdata.read(_path(folder, "resp.dat"), 2, complex_values=True)
    got = response.lowpass(f, out / src)
    return {"fc_mhz": got["fc_hz"] / 1e6, "f0_mhz": got["f0_hz"] / 1e6, "q": got["q"], "h0_db": got["h0_db"]}


def wake_figures(folder):
    """Warm wake from en's last rising edge (design review DR-7, WR-5).

    wake.dat holds the differential output, en, the current of a probe tail unit on the bias
    node and locked. Figures, all from en's last rising edge:
      t_wake_us          the differential output within 1% of its final value
      t_bias_us          the tail current within 1% of its final value (the bias part of the wake)
      t_locked_us        locked rising
      t_ready_us         the later of the two: the bias within 1% with locked high
      bias_err_lock_pct  the tail current's error against its final value as locked rises
    """
    t, (out, en, tail, locked) = wrdata.read(_path(folder, "wake.dat"), 4)
    level = max(en) / 2
    if edges.crossings(t, en, level, rising=True).size < 2:
        raise MeasureError("en rose only once: the record holds no wake after a power-down")
    t0 = edges.edge(t, en, level, rising=True, which=-1)
    settled, final = settle.settling_time(t, out, t0, 0.01, final_window=1e-6)
    biased, tail_final = settle.settling_time(t, tail, t0, 0.01, final_window=1e-6)
    rises = edges.crossings(t, locked, level, rising=True)
    rises = rises[rises > t0]
    if rises.size == 0:
        raise MeasureError("locked does not rise after the wake's en edge")
    t_lock = float(rises[0])
    err = 100 * (float(np.interp(t_lock, t, tail)) - tail_final) / tail_final
    return {"t_wake_us": settled * 1e6, "wake_final_mv": final * 1e3, "t_bias_us": biased * 1e6,
            "t_locked_us": (t_lock - t0) * 1e6, "t_ready_us": max(biased, t_lock - t0) * 1e6,
            "bias_err_lock_pct": err}


def thd_figures(folder):
    """THD of the differential output over whole periods of the test tone.

    The deck writes the tone's frequency, the window's start and its number of periods as three
    constant marker voltages beside the output."""
    t, (out, f, t_start, periods) = wrdata.read(_path(folder, "thd.dat"), 4)
    count = float(periods[0])
    if count != round(count):
        raise MeasureError(f"the window holds {count} periods, not a whole number")
    return {"thd_pct": 100 * thd.thd(t, out, float(f[0]), float(t_start[0]), int(round(count)))}


def stab_figures(folder):
    """Phase margin of each common-mode loop probed, and the worst of them.

    Every probe run's operating point must be ngspice's own: one that fell back to a transient op
    holds no real state (the bench's DC-only hold would carry a decaying current)."""
    try:
        with open(_path(folder, "run.log")) as stream:
            log = stream.read()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    if "Transient op started" in log:
        raise MeasureError("an operating point fell back to a transient op: the probed state is unknown")
    names = sorted(os.path.basename(p)[5:-9] for p in glob.glob(_path(folder, "tian_*_run1.dat")))
    if not names:
        raise MeasureError("no Tian probe data (tian_<loop>_run1.dat) in the run folder")
    figures = {}
    for name in names:
        f, (b,) = wrdata.read(_path(folder, f"tian_{name}_run1.dat"), 1, complex_values=True)
        f2, (c,) = wrdata.read(_path(folder, f"tian_{name}_run2.dat"), 1, complex_values=True)
        if len(f) != len(f2) or any(f != f2):
            raise MeasureError(f"the two probe runs of loop {name} have different frequencies")
        pm, fu = loopgain.phase_margin(f, loopgain.tian(b, c))
        figures[f"pm_{name}_deg"], figures[f"ugf_{name}_mhz"] = pm, fu / 1e6
    figures["cmfb_pm_deg"] = min(figures[f"pm_{name}_deg"] for name in names)
    return figures


def startup_figures(folder):
    """The analog supply current from en, and from the end of a supply ramp, to within 1% of final."""
    figures = {}
    for case in ("en", "ramp"):
        t, (current, wave) = wrdata.read(_path(folder, f"start_{case}.dat"), 2)
        # run 1 starts at en's rising edge; run 2 when the supply ramp has reached its end
        t0 = edges.edge(t, wave, max(wave) / 2) if case == "en" else edges.reaches(t, wave)
        settled, final = settle.settling_time(t, current, t0, 0.01, final_window=2e-6)
        figures[f"t_start_{case}_us"] = settled * 1e6
        figures[f"i_final_{case}_ua"] = final * 1e6
    figures["t_start_us"] = max(figures["t_start_en_us"], figures["t_start_ramp_us"])
    return figures


def replica_figures(folder):
    """The core's cutoff at the replica bench's fixed code, and the cutoff that the lock would
    give: the core's divided by the replica's ramp_k (1 at lock), Gm taken as proportional to the
    tail current between the two codes (design review DR-1)."""
    try:
        with open(_path(folder, "run.log")) as stream:
            found = re.findall(r"(?m)^ramp_k\s*=\s*(\S+)", stream.read())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    if len(found) != 1:
        raise MeasureError(f"run.log holds {len(found)} ramp_k lines, not one")
    try:
        ramp_k = float(found[0])
    except ValueError:
        raise MeasureError(f"ramp_k is not a number: {found[0]}") from None
    if not 0.2 < ramp_k < 5:
        raise MeasureError(f"ramp_k = {ramp_k:g}: the ramp did not run")
    fc = response_figures(folder)["fc_mhz"]
    return {"fc_core_mhz": fc, "fc_pred_mhz": fc / ramp_k}


BENCHES = {"core": response_figures, "wake": wake_figures, "thd": thd_figures, "stab": stab_figures, "startup": startup_figures, "replica": replica_figures}


def run(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas.bench_post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
