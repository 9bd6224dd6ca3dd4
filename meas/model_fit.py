"""The real-number model's parameters from block simulations (the model bench, meas/model_bench.py).

Conventions, those of model/iselp_model.sv: a differential current i is the current into the
positive node (minus i into the negative one), so that a node pair with capacitance C between its
two nodes and Cg from each to ground integrates C_diff * dvd/dt = i with C_diff = C + Cg/2. A
transconductance is the short-circuit output current over the differential input voltage.

Each function raises MeasureError on input that is missing, garbled or does not hold the feature
that it measures.
"""

import math
import re

import numpy as np

from . import MeasureError

F_CAP = 1e6  # Hz: capacitances are read at the filter's cutoff


def _at(f, y, f_at):
    """y at frequency f_at (interpolated in log f); f_at must lie inside the sweep."""
    f = np.asarray(f, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not f[0] <= f_at <= f[-1]:
        raise MeasureError(f"{f_at:g} Hz lies outside a sweep of rising frequencies")
    lf = np.log(f)
    y = np.asarray(y, dtype=complex)
    return complex(np.interp(math.log(f_at), lf, y.real) + 1j * np.interp(math.log(f_at), lf, y.imag))


def capacitance(f, i, drive=1.0, f_at=F_CAP):
    """Capacitance (F) from the current i (A) that a drive of `drive` volts (AC) pushes into a
    node: Im(i) / (2 pi f drive) at f_at. A negative figure (an inductive or mis-signed probe)
    fails."""
    c = _at(f, i, f_at).imag / (2 * math.pi * f_at * drive)
    if not c > 0:
        raise MeasureError(f"the admittance at {f_at:g} Hz is not capacitive ({c:.3g} F)")
    return c


def transconductance(f, i_out, f_at=F_CAP):
    """(Gm, fp) of an ota from its short-circuit output current for a 1 V differential drive:
    Gm the magnitude at the lowest frequency; fp the single pole that gives the ota's excess
    phase at f_at (the cutoff), fp = f_at / tan(lag), the lag taken from the lowest frequency's
    phase. The mirror's pole-zero pairs make the -45 degree point a poor guide to the phase in
    the filter's band."""
    f, i_out = np.asarray(f, dtype=float), np.asarray(i_out, dtype=complex)
    if len(f) < 3 or len(f) != len(i_out) or np.any(np.diff(f) <= 0):
        raise MeasureError("a transconductance needs three or more rising frequencies")
    gm = abs(i_out[0])
    if gm == 0:
        raise MeasureError("no output current: the ota does not conduct")
    if not f[0] < f_at / 100:
        raise MeasureError("the sweep starts too close to the cutoff for a low-frequency Gm")
    lag = -np.unwrap(np.angle(i_out / i_out[0]))
    lag_at = float(np.interp(math.log(f_at), np.log(f), lag)) if f[0] <= f_at <= f[-1] else float("nan")
    if not 0 < lag_at < math.pi / 4:
        raise MeasureError(f"the excess phase at {f_at:g} Hz is not a small lag ({lag_at:.3g} rad)")
    return float(gm), f_at / math.tan(lag_at)


def output_admittance(f, i_probe):
    """(go, C_out) of an ota's outputs driven 1 V apart by a probe whose current i_probe flows
    from the positive output through the probe (ngspice's i(V)): the ota takes -i_probe. go is
    the real part at the lowest frequency."""
    y = -np.asarray(i_probe, dtype=complex)
    go = float(y[0].real)
    if not go > 0:
        raise MeasureError(f"the output conductance {go:.3g} S is not positive")
    return go, capacitance(f, y)


def linear_range(v, i):
    """VL of a pair's law i = Gm * VL * tanh(v / VL) from its DC transfer: Gm from the slope at
    zero, VL by least squares over the sweep. Returns (VL, Gm, worst residual over Gm*VL)."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if len(v) < 7 or len(v) != len(i) or np.any(np.diff(v) <= 0) or not v[0] < 0 < v[-1]:
        raise MeasureError("a DC transfer needs seven or more rising inputs about zero")
    k = int(np.argmin(np.abs(v)))
    if not 0 < k < len(v) - 1:
        raise MeasureError("the sweep has no point on each side of zero")
    gm = (i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1])
    if gm == 0:
        raise MeasureError("the DC transfer is flat at zero")
    best = None
    for vl in np.geomspace(0.005, 1.0, 2000):
        err = float(np.sum((i - i[k] - gm * vl * np.tanh((v - v[k]) / vl)) ** 2))
        if best is None or err < best[0]:
            best = (err, float(vl))
    vl = best[1]
    if vl in (0.005, 1.0):
        raise MeasureError("the linear range lies at the end of the fitted span")
    resid = float(np.max(np.abs(i - i[k] - gm * vl * np.tanh((v - v[k]) / vl))) / abs(gm * vl))
    return vl, float(abs(gm)), resid


def rising(codes, gm):
    """The codes and their Gm up to the last one whose Gm is above the code's before it: at ff, 85 C
    the DAC's top codes lie past the otas' Gm peak (the pairs' source-drain headroom), where no
    search at that corner goes, and the law below is fitted under the peak."""
    codes, gm = list(codes), list(gm)
    if not codes or len(codes) != len(gm):
        raise MeasureError("the codes and their Gm differ in number")
    keep = 1
    while keep < len(gm) and gm[keep] > gm[keep - 1]:
        keep += 1
    return codes[:keep], gm[:keep]


def dac_law(codes, gm):
    """(gm_unit, n0, dac_curv, worst relative residual) of Gm(code) = gm_unit * (n0 + code -
    dac_curv * code^2), by least squares over the codes (four or more)."""
    codes, gm = np.asarray(codes, dtype=float), np.asarray(gm, dtype=float)
    if len(codes) < 4 or len(codes) != len(gm) or len(set(codes)) != len(codes):
        raise MeasureError("a DAC law needs four or more distinct codes")
    curv, slope, offset = np.polyfit(codes, gm, 2)
    if not (slope > 0 and np.all(slope + 2 * curv * codes > 0)):
        raise MeasureError("Gm does not rise with the code over the codes given")
    resid = float(np.max(np.abs(gm - np.polyval((curv, slope, offset), codes)) / gm))
    return float(slope), float(offset / slope), float(-curv / slope), resid


_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale factor (1.5f, 2e-15, 3p, 10meg); a unit after it is ignored."""
    m = _NUMBER.match(word)
    if not m:
        raise MeasureError(f"{word!r} is not a number")
    suffix = m.group(2).lower()
    for scale in ("meg", "f", "p", "n", "u", "m", "k", "g", ""):
        if suffix.startswith(scale):
            return float(m.group(1)) * _SCALE[scale]
    raise MeasureError(f"{word!r} is not a number")  # pragma: no cover (the "" entry matches)


def subcircuit(text, name):
    """The lines of subcircuit `name` in a netlist (continuation lines joined)."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = [k for k, line in enumerate(joined) if re.match(rf"\.subckt\s+{re.escape(name)}\b", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} subcircuits named {name}")
    body = []
    for line in joined[start[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return body
        body.append(line)
    raise MeasureError(f"subcircuit {name} has no .ends")


def passive_caps(lines, mim="sky130_fd_pr__cap_mim_m3_1"):
    """(mims, caps) of a subcircuit's lines: mims a list of (net1, net2, w, l) of its MIM
    instances, caps a list of (net1, net2, farads) of its C elements."""
    mims, caps = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and mim in words:
            at = words.index(mim)
            if at != 3:
                raise MeasureError(f"a MIM instance with {at - 1} nets: {line}")
            size = dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)
            if "w" not in size or "l" not in size:
                raise MeasureError(f"a MIM instance without w and l: {line}")
            mims.append((words[1], words[2], spice_number(size["w"]), spice_number(size["l"])))
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"a capacitor without a value: {line}")
            caps.append((words[1], words[2], spice_number(words[3])))
    return mims, caps


def unit_size(mims, pos, neg):
    """(w, l) of the MIM units between pos and neg; they must all be of one size."""
    sizes = {(w, l) for a, b, w, l in mims if {a, b} == {pos, neg}}
    if len(sizes) != 1:
        raise MeasureError(f"{len(sizes)} MIM sizes between {pos} and {neg}; the model takes one unit")
    return sizes.pop()


def node_pair(mims, caps, pos, neg, size, c_unit):
    """C_diff of the node pair (pos, neg): what lies between them counts whole, what joins either
    to any other net (taken as AC ground) a quarter (a Cg on each side gives Cg/2). Every MIM on
    the pair must be of `size` (w, l), whose capacitance is c_unit. Returns (C_diff, MIM units
    between the two nodes)."""
    on_pair = [(a, b, w, l) for a, b, w, l in mims if {a, b} & {pos, neg} and a != b]
    if any((w, l) != size for _, _, w, l in on_pair):
        raise MeasureError(f"a MIM on {pos}/{neg} is not of the unit's size {size}")
    units = sum(1 for a, b, _, _ in on_pair if {a, b} == {pos, neg})
    if units == 0:
        raise MeasureError(f"no MIM unit between {pos} and {neg}")
    between, other = 0.0, 0.0
    for a, b, value in [(a, b, c_unit) for a, b, _, _ in on_pair] + caps:
        if a == b:
            continue
        if {a, b} == {pos, neg}:
            between += value
        elif {a, b} & {pos, neg}:
            other += value
    return between + other / 4, units


def settling_tau(t, y, t0, t_end, tolerance=0.01):
    """The time constant of a first-order step with the same settling time: y's settling after
    t0 to within `tolerance` of the step (from y at t0 to the mean of the last microsecond before
    t_end), over ln(1/tolerance)."""
    from . import settle
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    keep = t <= t_end
    if np.count_nonzero(keep) < 3 or not t[0] <= t0 < t_end:
        raise MeasureError("the step lies outside the record")
    final = float(np.mean(y[keep & (t >= t_end - 1e-6)]))
    step = abs(final - float(np.interp(t0, t, y)))
    if step == 0:
        raise MeasureError("no step: y ends where it starts")
    taken, _ = settle.settling_time(t[keep], y[keep], t0, tolerance, final_window=1e-6, band=tolerance * step)
    if not taken > 0:
        raise MeasureError("the step settled at once: no time constant")
    return taken / math.log(1 / tolerance)
