"""The datasheet's plots (docs/datasheet.md), from recorded runs (`make record-datasheet`).

    python3 docs/plots.py RECORDS DOCS

RECORDS is build/records: datasheet/ holds `signoff sim records/records.toml main wake --corner
tt,ss_cold,ff_hot --samples 0` (extracted core, logic in d_cosim), model_thd/thd.csv the model's
THD against amplitude (`make record-model-thd`). Writes into DOCS:

    response.png   the calibrated filter's response at the three corners (main, run 2)
    wake.png       a warm wake from a long power-down at the three corners (wake)
    search.png     the calibration search at typical: the replica's plates and the decisions (main, run 1)
    noise.png      the input-referred noise density at typical (main, run 2's .noise)
    thd.png        THD against the input amplitude at 100 kHz, the model at the three corners

A missing or garbled record stops the script (meas.MeasureError) rather than leave a plot out.
Needs matplotlib, which only this script imports.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import MeasureError, edges, trace, wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)


def run_dir(records, bench, corner):
    path = os.path.join(records, "datasheet", "spec", bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}: run make record-datasheet")
    return path


def save(fig, docs, name):
    fig.tight_layout()
    fig.savefig(os.path.join(docs, name), dpi=100)
    plt.close(fig)


def response(records, docs):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f, (out, src) = wrdata.read(os.path.join(run_dir(records, "main", corner), "resp.dat"), 2, complex_values=True)
        ax.semilogx(f, 20 * np.log10(np.abs(out / src)), color=COLOURS[corner], label=corner)
    ax.axhline(-3.01, color="grey", lw=0.6, ls="--")
    ax.axvline(1e6, color="grey", lw=0.6, ls="--")
    ax.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-60, 5), xlim=(1e4, 2e7),
           title="Calibrated response, extracted core (main)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    save(fig, docs, "response.png")


def wake(records, docs):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        t, (out, en, _tail, locked) = wrdata.read(os.path.join(run_dir(records, "wake", corner), "wake.dat"), 4)
        t0 = edges.edge(t, en, max(en) / 2, rising=True, which=-1)
        keep = (t >= t0 - 1e-6) & (t <= t0 + 8e-6)
        ax.plot((t[keep] - t0) * 1e6, out[keep] * 1e3, color=COLOURS[corner], label=corner)
        t_lock = edges.crossings(t, locked, max(locked) / 2, rising=True)
        t_lock = t_lock[t_lock > t0]
        if t_lock.size:
            ax.axvline((t_lock[0] - t0) * 1e6, color=COLOURS[corner], lw=0.6, ls=":")
    ax.axvline(5, color="grey", lw=0.6, ls="--")
    ax.set(xlabel="time from en (us)", ylabel="differential output (mV)",
           title="Warm wake, 30 mV DC input (wake; dotted: locked)")
    ax.grid(True, lw=0.3)
    ax.legend()
    save(fig, docs, "wake.png")


def search(records, docs):
    t, (plates, cmp_clk, cmp) = wrdata.read(os.path.join(run_dir(records, "main", "tt"), "trace.dat"), 3)
    decisions = trace.decisions(t, plates, cmp_clk, cmp, level=max(cmp_clk) / 2)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(t * 1e6, plates * 1e3, lw=0.7, color="tab:blue", label="replica plates")
    for fire, volts, decision, _verdict in decisions:
        ax.plot(fire * 1e6, volts * 1e3, "o", color="tab:red" if decision else "tab:green", ms=5)
    ax.axhline(0, color="grey", lw=0.6)
    ax.set(xlabel="time (us)", ylabel="plates (mV)", ylim=(-350, 350),
           title="Calibration search at tt (main): decisions, red keeps the bit")
    ax.grid(True, lw=0.3)
    save(fig, docs, "search.png")


def noise(records, docs):
    f, (density,) = wrdata.read(os.path.join(run_dir(records, "main", "tt"), "noise.dat"), 1)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, density * 1e9, color="tab:blue")
    ax.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)",
           title="Input noise at tt, locked (.noise estimate, main)")
    ax.grid(True, which="both", lw=0.3)
    save(fig, docs, "noise.png")


def thd(records, docs):
    path = os.path.join(records, "model_thd", "thd.csv")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
    except OSError:
        raise MeasureError(f"no {path}: run make record-model-thd") from None
    if table.size == 0 or not {"corner", "amplitude_mvpp", "thd_pct"} <= set(table.dtype.names):
        raise MeasureError(f"{path}: expected the columns corner, amplitude_mvpp, thd_pct")
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = table[table["corner"] == corner]
        if rows.size == 0:
            raise MeasureError(f"{path}: no rows for {corner}")
        ax.loglog(rows["amplitude_mvpp"], rows["thd_pct"], "o-", ms=3, color=COLOURS[corner], label=corner)
    ax.axhline(1, color="grey", lw=0.6, ls="--")
    ax.axvline(60, color="grey", lw=0.6, ls="--")
    ax.set(xlabel="input (mVpp differential)", ylabel="THD (%)", title="THD at 100 kHz, the model (record-model-thd)")
    ticks = [20, 30, 60, 100, 200, 300, 600]
    ax.set_xticks(ticks, [str(t) for t in ticks])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend()
    save(fig, docs, "thd.png")


def main(records, docs):
    for plot in (response, wake, search, noise, thd):
        plot(records, docs)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        sys.exit(1)
