"""The comparator's device table, and the writer of its schematic (xschem/comparator.sch).

The comparator's devices are listed below with the reason for each size; `python3
xschem/comparator.py` types them out as the xschem schematic, which is generated: edit this table,
not the schematic. The symbol (xschem/comparator.sym) is drawn by hand, with the ports in PORTS's
order.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [("clk", "in"), ("az", "in"), ("en", "in"), ("inp", "in"), ("inn", "in"), ("vcm", "in"),
         ("outp", "out"), ("outn", "out"), ("vdda", "io"), ("vssa", "io")]
HEADER = [
"comparator: auto-zeroed two-stage preamplifier, StrongARM and NAND latch, for the replica's plates (design review WR-1).\n"
"On clk rising it decides: outp = 1 when inp > inn; outp/outn hold until the next rising edge. az (the top level's rep_pre) auto-zeroes;\n"
"en = 0 is power-down; vcm (0.6 V) is the auto-zero reference. Figures: benches/comparator.sp, in place on iselp_replica, schematic.",
"Path: inp/inn -> S1 -> g -> stage 1 -> Cc1 -> h -> stage 2 -> Cc2 -> k -> StrongARM (x, o) -> buffers -> NAND latch.\n"
"Each stage: pfet_01v8_lvt source followers (well on the source) lift the input by VSG, then an nfet_01v8_lvt pair with res_high_po loads.\n"
"The plates see only the followers' gates and S1: 1.6 fF a side (0.16% of C_R), so the 120 um pair's 0.2 pF and its kickback are gone;\n"
"the StrongARM kicks k and the second stage, which the followers and two stages keep off the plates (common-mode step under 0.03 mV).",
"Why followers: a pair straight on the plates at 0.6 V common mode does not work. nfet_01v8_lvt needs about 100 um of width for\n"
"1 uA at ss -40 C (VGS 0.45 V left above a tail); a pfet_01v8_lvt pair with resistor loads gave 3.5x at 7.5 fF and a cascode had\n"
"no headroom at ff_hot (exploratory ac runs, docs/failures.md).",
"Auto-zero, output offset storage: az = 1 opens S1 and resets g and h to vcm and k to vk; stage 1's offset times its gain is\n"
"stored on Cc1, stage 2's on Cc2. az falling: h and k released first (az1), g's reset a delay later (azd1), S1 closed last (azd2):\n"
"no path from the plates to vcm, and the releasing switches' charge divides by the gain before it. Residual in place:\n"
"sigma 0.28 mV over 8 seeds at tt (the StrongARM's offset over a gain of 20-38, S3's charge over stage 1's gain).",
"en = 0: bias switched off (pb to vdda, nb to vssa), cki low, every internal node clamped to vssa (Q*), outp = 0, outn = 1.\n"
"On (en = 1): 24 / 33 / 43 uA at ss_cold / tt / ff_hot, while the replica runs (rep_en). Power-down: 0.4 nA at ff_hot.",
]
DEVICES = []
def m(name, type, d, g, s, b, W, L, nf=1, why="", eol=False):
    DEVICES.append(dict(name=name, type=type, d=d, g=g, s=s, b=b, W=W, L=L, nf=nf, why=why, eol=eol))
def r(name, p, mm, W, L, b="vssa", why="", eol=False):
    DEVICES.append(dict(name=name, type="res_high_po", p=p, m=mm, b=b, W=W, L=L, why=why, eol=eol))
def c(name, top, bot, W, L, why="", eol=False):
    DEVICES.append(dict(name=name, type="cap_mim_m3_1", top=top, bot=bot, W=W, L=L, why=why, eol=eol))
P = dict(PU_LVT=0, WPU=1.0, LPU=2.0, WU=1.0, LU=2.0, RB=94.0, RL=200.0, NF=1, NT=2, CC1=2.5, CC2=5.0,
         WSA=4.0, LSA=0.5, WST=4.0, LST=0.15)
import os
for k in list(P):
    if os.environ.get("CMP_" + k):
        P[k] = float(os.environ["CMP_" + k])

def inv(n, a, y, wp=0.84, lp=0.35, wn=0.42, ln=0.15):
    m(n + "p", "pfet_01v8", y, a, "vdda", "vdda", wp, lp)
    m(n + "n", "nfet_01v8", y, a, "vssa", "vssa", wn, ln)
def nand2(n, a, b, y, mid):
    m(n + "pa", "pfet_01v8", y, a, "vdda", "vdda", 0.84, 0.35)
    m(n + "pb", "pfet_01v8", y, b, "vdda", "vdda", 0.84, 0.35)
    m(n + "na", "nfet_01v8", y, a, mid, "vssa", 0.84, 0.15)
    m(n + "nb", "nfet_01v8", mid, b, "vssa", "vssa", 0.84, 0.15)
def nor2(n, a, b, y, mid):
    m(n + "pa", "pfet_01v8", mid, a, "vdda", "vdda", 1.68, 0.35)
    m(n + "pb", "pfet_01v8", y, b, mid, "vdda", 1.68, 0.35)
    m(n + "na", "nfet_01v8", y, a, "vssa", "vssa", 0.42, 0.15)
    m(n + "nb", "nfet_01v8", y, b, "vssa", "vssa", 0.42, 0.15)

# ---- control
inv("IE", "en", "enb")
nand2("NA", "az", "en", "azn", "na1")
inv("IA", "azn", "az1")
inv("ID1", "az1", "d1b", 0.42, 1.0, 0.42, 1.0)
DEVICES[-2]["why"] = "delay inverters (L = 1): az falling releases\nh and k (az1), then g's reset (azd1), then closes S1 (azd2)"
inv("ID2", "d1b", "azd1", 0.42, 1.0, 0.42, 1.0)
inv("ID3", "azd1", "d2b", 0.42, 1.0, 0.42, 1.0)
inv("ID4", "d2b", "azd2", 0.42, 1.0, 0.42, 1.0)
nor2("NO", "az1", "azd2", "nr", "no1")
nand2("NS", "nr", "en", "s1b", "ns1")
inv("IS", "s1b", "s1")
nand2("NC", "clk", "en", "ckn", "nc1")
inv("IC", "ckn", "cki", 2.0, 0.35, 1.0, 0.15)
DEVICES[-2]["why"] = "cki = clk and en: drives the tail and 4 resets"

# ---- bias
P.update(dict(WF=1.0, LF=0.35, WN=2.0, LN=0.15))
for k in list(P):
    if os.environ.get("CMP_" + k):
        P[k] = float(os.environ["CMP_" + k])
WU, LU = P["WU"], P["LU"]
WPU, LPU = P["WPU"], P["LPU"]
PT = "pfet_01v8_lvt" if P["PU_LVT"] else "pfet_01v8"
# Iref from vdda through R_b into the nfet diode nb (2 units); pb: pfet diode (2 units) fed by 2 nfet units
m("PS", "pfet_01v8", "rb0", "enb", "vdda", "vdda", 1.0, 0.35, why="bias switch: R_b is off while en = 0")
r("RB1", "rb0", "rb1", 0.35, P["RB"], why="R_b = 2 x 94 um of W = 0.35 (about 190 kohm):\nIref = (vdda - VGS(nb)) / R_b = 2 units;\none unit 1.85 / 2.4 / 3.3 uA at ss_cold / tt / ff_hot")
r("RB2", "rb1", "nb", 0.35, P["RB"])
m("NB1", "nfet_01v8", "nb", "nb", "vssa", "vssa", WU, LU, why="unit W = 1 L = 2 (strong inversion):\nevery current is whole identical units")
m("NB2", "nfet_01v8", "nb", "nb", "vssa", "vssa", WU, LU)
m("NB3", "nfet_01v8", "pb", "nb", "vssa", "vssa", WU, LU)
m("NB4", "nfet_01v8", "pb", "nb", "vssa", "vssa", WU, LU)
m("PB1", PT, "pb", "pb", "vdda", "vdda", WPU, LPU, why="pfet unit W = 1 L = 2, standard Vt: the lvt\nunits leaked 5.7 nA in power-down at ff_hot")
m("PB2", PT, "pb", "pb", "vdda", "vdda", WPU, LPU)
m("QB", "nfet_01v8", "nb", "enb", "vssa", "vssa", 0.42, 0.5, why="power-down: nb to vssa, pb to vdda")
m("PU", "pfet_01v8", "pb", "en", "vdda", "vdda", 0.42, 0.35)

def stage(i, inp_, inn_, outp_, outn_):
    t = "t%d" % i
    for sd, g in (("p", inp_), ("n", inn_)):
        f = "f%d%s" % (i, sd)
        for k in range(int(P["NF"])):
            m("I%d%s%d" % (i, sd, k), PT, f, "pb", "vdda", "vdda", WPU, LPU)
        m("F%d%s" % (i, sd), "pfet_01v8_lvt", "vssa", g, f, f, P["WF"], P["LF"],
          why="" if i == 2 or sd == "n" else "follower W = 1 L = 0.35, well on its source (no body effect):\nlifts the input by VSG to 0.9-1.2 V for the nfet pair; the input\nsees Cgd + (1 - Av) Cgs: 1.6 fF a side in place, no Miller")
        m("QF%d%s" % (i, sd), "nfet_01v8", f, "enb", "vssa", "vssa", 0.42, 0.5)
    for k in range(int(P["NT"])):
        m("T%d%d" % (i, k), "nfet_01v8", t, "nb", "vssa", "vssa", WU, LU,
          why="tail: 2 units" if (k == 0 and i == 1) else "")
    # nfet pair: gate up -> its drain down: the drain on the inp_ side is outn_
    m("A%dp" % i, "nfet_01v8_lvt", outn_, "f%dp" % i, t, "vssa", P["WN"], P["LN"],
      why="" if i == 2 else "pair W = 2 L = 0.15 at one unit: weak inversion, gm/Id 25;\nits offset (about 10 mV) is stored on Cc, not sized away")
    m("A%dn" % i, "nfet_01v8_lvt", outp_, "f%dn" % i, t, "vssa", P["WN"], P["LN"])
    r("L%dp" % i, "vdda", outp_, 0.35, P["RL"],
      why="" if i == 2 else "load 200 um of W = 0.35 (about 200 kohm): IR = 0.5 V at tt,\ngain 5.9 (6.6 ss_cold, 5.0 ff_hot), pole about 200 MHz")
    r("L%dn" % i, "vdda", outn_, 0.35, P["RL"])

# ---- input switches and clamps
for sd, pin in (("p", "inp"), ("n", "inn")):
    m("S1n" + sd, "nfet_01v8", pin, "s1", "g" + sd, "vssa", 0.42, 0.15, why="S1: plate to the follower's gate, open during az;\nminimum size: it only charges a 1.5 fF gate")
    m("S1p" + sd, "pfet_01v8", pin, "s1b", "g" + sd, "vdda", 0.42, 0.35)
    m("S2" + sd, "nfet_01v8", "g" + sd, "azd1", "vcm", "vssa", 0.42, 0.15, why="S2: the stage's input to vcm during az\n(the plates sit at +-Vth/2 then)")
    m("Q1" + sd, "nfet_01v8", "g" + sd, "enb", "vssa", "vssa", 0.42, 0.15, why="power-down clamp (Q*: every floating node to vssa)")
stage(1, "gp", "gn", "a1p", "a1n")
c("C1p", "hp", "a1p", P["CC1"], P["CC1"], why="Cc1 2.5 x 2.5 um (14 fF): stores stage 1's output offset;\nh carries only a 1.5 fF gate: 0.85 of the swing passes;\nbottom plate on the driven side")
c("C1n", "hn", "a1n", P["CC1"], P["CC1"])
for sd in "pn":
    m("S3" + sd, "nfet_01v8", "h" + sd, "az1", "vcm", "vssa", 0.42, 0.15, why="S3: h to vcm during az, released first;\nits charge mismatch is divided by stage 1's gain")
    m("Q2" + sd, "nfet_01v8", "h" + sd, "enb", "vssa", "vssa", 0.42, 0.15)
stage(2, "hp", "hn", "a2p", "a2n")
c("C2p", "kp", "a2p", P["CC2"], P["CC2"], why="Cc2 5 x 5 um (53 fF) against the StrongARM pair's\n12 fF: 0.8 of stage 2's swing reaches k")
c("C2n", "kn", "a2n", P["CC2"], P["CC2"])
# k's reset level vk: a copy of the followers' level (vcm + VSG), so that the StrongARM pair works
# in strong inversion at every corner
m("IR0", PT, "vk", "pb", "vdda", "vdda", WPU, LPU, why="vk: a copy of the followers' level\n(vcm + VSG, 0.9-1.2 V), the reset level of k")
m("FR", "pfet_01v8_lvt", "vssa", "vcm", "vk", "vk", P["WF"], P["LF"], why="k reset to vcm (0.6 V) left the StrongARM pair\nin weak inversion: 22 ns at 1 mV at ss_cold;\nat vk it decides in 1.9 ns")
m("QFR", "nfet_01v8", "vk", "enb", "vssa", "vssa", 0.42, 0.5)
for sd in "pn":
    m("S4" + sd, "pfet_01v8_lvt", "k" + sd, "azn", "vk", "vdda", 0.42, 0.35, why="S4: k to vk during az (a pfet: vk is 1.0-1.2 V)")
    m("Q3" + sd, "nfet_01v8", "k" + sd, "enb", "vssa", "vssa", 0.42, 0.15)

# ---- StrongARM
m("SA1", "nfet_01v8_lvt", "x1", "kp", "st", "vssa", P["WSA"], P["LSA"], why="StrongARM pair W = 4 L = 0.5: about 5 mV sigma,\ndivided by the gain before it (20-38): 0.13-0.25 mV")
m("SA2", "nfet_01v8_lvt", "x2", "kn", "st", "vssa", P["WSA"], P["LSA"])
m("ST", "nfet_01v8", "st", "cki", "vssa", "vssa", P["WST"], P["LST"], why="tail: on while clk and en")
m("X3", "nfet_01v8", "o1", "o2", "x1", "vssa", 2.0, 0.5, why="latch devices: their offsets divide by\nthe pair's gain and the preamplifier's")
m("X4", "nfet_01v8", "o2", "o1", "x2", "vssa", 2.0, 0.5)
m("X5", "pfet_01v8_lvt", "o1", "o2", "vdda", "vdda", 2.0, 0.5)
m("X6", "pfet_01v8_lvt", "o2", "o1", "vdda", "vdda", 2.0, 0.5)
for k, n in enumerate(("x1", "x2", "o1", "o2")):
    m("R%d" % (k + 1), "pfet_01v8", n, "cki", "vdda", "vdda", 1.0, 0.35)
# ---- buffers and latch (as the first cut)
m("B1", "pfet_01v8", "b1", "o1", "vdda", "vdda", 0.42, 0.35, why="first buffer: weak pfet, threshold 0.6-0.67 V, below\nthe losing side's dip; equal loads on o1 and o2")
m("B2", "nfet_01v8", "b1", "o1", "vssa", "vssa", 2.0, 0.15)
m("B3", "pfet_01v8", "sb", "b1", "vdda", "vdda", 2.0, 0.35)
m("B4", "nfet_01v8", "sb", "b1", "vssa", "vssa", 1.0, 0.15)
m("B5", "pfet_01v8", "b2", "o2", "vdda", "vdda", 0.42, 0.35)
m("B6", "nfet_01v8", "b2", "o2", "vssa", "vssa", 2.0, 0.15)
m("B7", "pfet_01v8", "rb", "b2", "vdda", "vdda", 2.0, 0.35)
m("B8", "nfet_01v8", "rb", "b2", "vssa", "vssa", 1.0, 0.15)
m("N1", "pfet_01v8", "outp", "sb", "vdda", "vdda", 1.0, 0.35)
m("N2", "pfet_01v8", "outp", "outn", "vdda", "vdda", 1.0, 0.35)
m("N3", "nfet_01v8", "outp", "sb", "la", "vssa", 1.0, 0.15)
m("N4", "nfet_01v8", "la", "outn", "vssa", "vssa", 1.0, 0.15)
m("N5", "pfet_01v8", "outn", "rb", "vdda", "vdda", 1.0, 0.35)
m("N6", "pfet_01v8", "outn", "outp", "vdda", "vdda", 1.0, 0.35)
m("N7", "pfet_01v8", "outn", "en", "vdda", "vdda", 1.0, 0.35, why="en = 0: outn = 1, outp = 0")
m("N8", "nfet_01v8", "outn", "rb", "lb", "vssa", 1.0, 0.15)
m("N9", "nfet_01v8", "lb", "outp", "lc", "vssa", 1.0, 0.15)
m("N10", "nfet_01v8", "lc", "en", "vssa", "vssa", 1.0, 0.15)


# ---- the schematic's writer
MOS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}


def fmt(v):
    return ("%.4g" % v) if isinstance(v, float) else str(v)


def sch(out):
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {generated by xschem/comparator.py: edit the table there, not this file} -420 -1200 0 0 0.22 0.22 {}"]
    y0 = -40 - 26 * sum(t.count("\n") + 1 for t in HEADER)
    y = y0
    for t in HEADER:
        L.append("T {%s} -420 %d 0 0 0.22 0.22 {}" % (t.replace("{", "(").replace("}", ")"), y))
        y += 26 * (t.count("\n") + 1) + 10
    for i, (p, kind) in enumerate(PORTS):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        x = -400 if kind != "out" else -360
        L.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (sym, x, 40 + 30 * i, i + 1, p))
    n = 1
    col, row = 0, 0
    for dev in DEVICES:
        x = 100 + 450 * col
        yy = 60 + 260 * row
        kind = dev["type"]
        if kind in MOS:
            sym = "sky130_fd_pr/%s.sym" % kind
            L.append('C {%s} %d %d 0 0 {name=M%s W=%s L=%s nf=%d mult=1\n'
                     'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
                     'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
                     'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0\n'
                     'model=%s spiceprefix=X}'
                     % (sym, x, yy, dev["name"], fmt(dev["W"]), fmt(dev["L"]), dev.get("nf", 1), kind))
            top, bot = (dev["s"], dev["d"]) if kind.startswith("pfet") else (dev["d"], dev["s"])
            pins = [(-20, 0, 0, dev["g"]), (20, -30, 1, top), (20, 30, 1, bot), (20, 0, 1, dev["b"])]
        elif kind == "res_high_po":
            L.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=R%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                     % (x, yy, dev["name"], fmt(dev["W"]), fmt(dev["L"])))
            pins = [(0, 30, 1, dev["p"]), (0, -30, 1, dev["m"]), (-20, 0, 0, dev["b"])]
        elif kind == "cap_mim_m3_1":
            L.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=C%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                     % (x, yy, dev["name"], fmt(dev["W"]), fmt(dev["L"])))
            pins = [(0, -30, 1, dev["top"]), (0, 30, 1, dev["bot"])]
        for dx, dy, flip, lab in pins:
            L.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, yy + dy, flip, n, lab))
            n += 1
        if dev.get("why"):
            L.append("T {%s} %d %d 0 0 0.16 0.16 {}" % (dev["why"], x + 50, yy + 40))
        col += 1
        if col == 4 or dev.get("eol"):
            col, row = 0, row + 1
    open(out, "w").write("\n".join(L) + "\n")


if __name__ == "__main__":
    sch(os.path.join(HERE, "comparator.sch"))
