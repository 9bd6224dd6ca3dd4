"""The comparator's decisions in a calibration search, against the replica's plates (design
review WR-1).

A search takes one decision per trial: the comparator fires on cmp_clk's rising edge, while the
replica's ota still drives C_R, and the logic samples its output (cmp) on the edge that ends the
pulse. cmp = 1 reads "the ramp has not crossed zero", so it is right when the plates' differential
voltage at the firing edge is above zero, and wrong when it is below. Decisions on plates within
`margin` of zero (1 mV) are counted apart: no comparator owes them an answer.
"""

import numpy as np

from . import MeasureError, edges


def decisions(t, plates, cmp_clk, cmp, level, margin=1e-3):
    """One row per cmp_clk pulse: (time, plates in V, decision 0/1, verdict), where verdict is
    'right', 'wrong' or 'near' (|plates| < margin)."""
    t = np.asarray(t, dtype=float)
    fires = edges.crossings(t, cmp_clk, level, rising=True)
    ends = edges.crossings(t, cmp_clk, level, rising=False)
    if fires.size == 0:
        raise MeasureError("cmp_clk never rises: the record holds no decision")
    rows = []
    for fire in fires:
        after = ends[ends > fire]
        if after.size == 0:
            raise MeasureError(f"the cmp_clk pulse at {fire * 1e6:.3f} us does not end in the record")
        # cmp as the logic samples it: just before the edge that ends the pulse
        read = after[0] - 0.05 * (after[0] - fire)
        decision = int(np.interp(read, t, cmp) > level)
        volts = float(np.interp(fire, t, plates))
        if abs(volts) < margin:
            verdict = "near"
        else:
            verdict = "right" if decision == (volts > 0) else "wrong"
        rows.append((float(fire), volts, decision, verdict))
    return rows


def figures(rows):
    """decisions, wrong_decisions (on plates at least the margin from zero) and, where there is
    a right one, the smallest plate voltage among the right ones, in mV."""
    wrong = [row for row in rows if row[3] == "wrong"]
    right = [abs(row[1]) for row in rows if row[3] == "right"]
    found = {"decisions": len(rows), "wrong_decisions": len(wrong)}
    if right:
        found["min_right_mv"] = 1e3 * min(right)
    return found
