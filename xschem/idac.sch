v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac: 6-bit binary NMOS current DAC in strong inversion; sinks I = Iu*(N0 + code) from ibias, N0 = 50.
Unit: two thick-oxide nfet_g5v0d10v5 W = 0.42 L = 20 in series (one 0.42/40 device; the kit's bins end at L = 20).
Thick oxide has about a third of the thin oxide's Cox, so strong inversion at a few tens of nA costs a ninth of the gate area:
gm/Id 9.3 (ss, -40 C, 22 nA) / 7.5 (tt, 31 nA) / 6.2 (ff, 85 C, 40 nA), about 35 fF of gate a unit.
Master: M = 16 units, diode (iref = 16 Iu, 0.49 uA at tt). Common gate: 16 + 50 + 63 = 129 units, 4.5 pF (limit 5 pF).
Offset N0 = 50: span (50 + 63)/50 = 2.26, so one LSB is at most 2% of Gm; 50 + code covers the corners and crossings
with the bias core's PTAT/R current (the range budget, docs/blocks.md).
Bit k = 2^k units (b0 1 ... b5 32), no segments. Every unit a separate pair of single-finger devices: the kit scales its
corner Vth shift with an instance's total W (docs/failures.md). The two devices of a group share their middle node.
Each bit's units are steered to ibias (bk = 1) or to vdda (bk = 0), so their drains never float and a code change leaves
the common gate alone. gm/Id of a unit does not depend on the code (the master sets the gate).
en = 0: iref clamped to vssa, no current. Iu scales with the bias core's resistor (docs/blocks.md).} -200 -640 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=b5}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=b4}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=b3}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=b2}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=b1}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=b0}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=iref}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=ibias}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=en}
C {iopin.sym} -200 -30 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p11 lab=vssa}
T {enb inverter; M3 clamps the common gate in power-down} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l5 lab=en}
C {lab_pin.sym} 120 120 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 120 180 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 120 150 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 120 270 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 120 300 0 1 {name=l12 lab=vssa}
T {master: 16 units (M4a over M4b), diode;\nits gm (about 3.7 uS at tt) against 4.5 pF is the common gate's time constant} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M4a[15:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=mm}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=M4b[15:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 320 120 0 1 {name=l18 lab=mm}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=vssa}
T {offset N0 = 50 units on ibias, always on:\nthe same unit as the code's, so 50 + code holds over corners} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 350 0 0 {name=M5a[49:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 350 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 320 320 0 1 {name=l22 lab=ibias}
C {lab_pin.sym} 320 380 0 1 {name=l23 lab=mo}
C {lab_pin.sym} 320 350 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=M5b[49:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 320 470 0 1 {name=l26 lab=mo}
C {lab_pin.sym} 320 530 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 320 500 0 1 {name=l28 lab=vssa}
T {bit k: 2^k units (Mka over Mkb), drain dk; steering Msk to ibias (gate bk), Mvk to vdda (gate nk = not bk),
nfet_01v8 W/L = 0.84/0.5, a few kohm on at uA, off with VGS below 0 (sources near 1 V);
ibias works down to 0.35 V at code 63. Bit inverters: pfet L = 0.35, since a minimum-length pfet_01v8
leaks about 50 nA/um at ff 85 C, which a held 1 bit would draw in power-down.} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M6a W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 520 -30 0 1 {name=l30 lab=d0}
C {lab_pin.sym} 520 30 0 1 {name=l31 lab=m0}
C {lab_pin.sym} 520 0 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=M6b W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 520 120 0 1 {name=l34 lab=m0}
C {lab_pin.sym} 520 180 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 520 150 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l37 lab=b0}
C {lab_pin.sym} 520 270 0 1 {name=l38 lab=ibias}
C {lab_pin.sym} 520 330 0 1 {name=l39 lab=d0}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l41 lab=n0}
C {lab_pin.sym} 520 420 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 520 480 0 1 {name=l43 lab=d0}
C {lab_pin.sym} 520 450 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M9p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l45 lab=b0}
C {lab_pin.sym} 520 570 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 520 630 0 1 {name=l47 lab=n0}
C {lab_pin.sym} 520 600 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M9n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l49 lab=b0}
C {lab_pin.sym} 520 720 0 1 {name=l50 lab=n0}
C {lab_pin.sym} 520 780 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 520 750 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M10a[1:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 720 -30 0 1 {name=l54 lab=d1}
C {lab_pin.sym} 720 30 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 720 0 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=M10b[1:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 720 120 0 1 {name=l58 lab=m1}
C {lab_pin.sym} 720 180 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 720 150 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M11 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 720 270 0 1 {name=l62 lab=ibias}
C {lab_pin.sym} 720 330 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 720 300 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M12 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 720 420 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 720 480 0 1 {name=l67 lab=d1}
C {lab_pin.sym} 720 450 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M13p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 600 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 720 570 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 720 630 0 1 {name=l71 lab=n1}
C {lab_pin.sym} 720 600 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=M13n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 750 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 720 720 0 1 {name=l74 lab=n1}
C {lab_pin.sym} 720 780 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 720 750 0 1 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M14a[3:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l77 lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=l78 lab=d2}
C {lab_pin.sym} 920 30 0 1 {name=l79 lab=m2}
C {lab_pin.sym} 920 0 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=M14b[3:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 920 120 0 1 {name=l82 lab=m2}
C {lab_pin.sym} 920 180 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 920 150 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M15 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 920 270 0 1 {name=l86 lab=ibias}
C {lab_pin.sym} 920 330 0 1 {name=l87 lab=d2}
C {lab_pin.sym} 920 300 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M16 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l89 lab=n2}
C {lab_pin.sym} 920 420 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 920 480 0 1 {name=l91 lab=d2}
C {lab_pin.sym} 920 450 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M17p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 920 570 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 920 630 0 1 {name=l95 lab=n2}
C {lab_pin.sym} 920 600 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M17n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 920 720 0 1 {name=l98 lab=n2}
C {lab_pin.sym} 920 780 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 920 750 0 1 {name=l100 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M18a[7:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 1120 -30 0 1 {name=l102 lab=d3}
C {lab_pin.sym} 1120 30 0 1 {name=l103 lab=m3}
C {lab_pin.sym} 1120 0 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 150 0 0 {name=M18b[7:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 1120 120 0 1 {name=l106 lab=m3}
C {lab_pin.sym} 1120 180 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 1120 150 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M19 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l109 lab=b3}
C {lab_pin.sym} 1120 270 0 1 {name=l110 lab=ibias}
C {lab_pin.sym} 1120 330 0 1 {name=l111 lab=d3}
C {lab_pin.sym} 1120 300 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=M20 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l113 lab=n3}
C {lab_pin.sym} 1120 420 0 1 {name=l114 lab=vdda}
C {lab_pin.sym} 1120 480 0 1 {name=l115 lab=d3}
C {lab_pin.sym} 1120 450 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M21p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l117 lab=b3}
C {lab_pin.sym} 1120 570 0 1 {name=l118 lab=vdda}
C {lab_pin.sym} 1120 630 0 1 {name=l119 lab=n3}
C {lab_pin.sym} 1120 600 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l121 lab=b3}
C {lab_pin.sym} 1120 720 0 1 {name=l122 lab=n3}
C {lab_pin.sym} 1120 780 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 1120 750 0 1 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=M22a[15:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 1320 -30 0 1 {name=l126 lab=d4}
C {lab_pin.sym} 1320 30 0 1 {name=l127 lab=m4}
C {lab_pin.sym} 1320 0 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 150 0 0 {name=M22b[15:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 1320 120 0 1 {name=l130 lab=m4}
C {lab_pin.sym} 1320 180 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 1320 150 0 1 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M23 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l133 lab=b4}
C {lab_pin.sym} 1320 270 0 1 {name=l134 lab=ibias}
C {lab_pin.sym} 1320 330 0 1 {name=l135 lab=d4}
C {lab_pin.sym} 1320 300 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M24 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l137 lab=n4}
C {lab_pin.sym} 1320 420 0 1 {name=l138 lab=vdda}
C {lab_pin.sym} 1320 480 0 1 {name=l139 lab=d4}
C {lab_pin.sym} 1320 450 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M25p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l141 lab=b4}
C {lab_pin.sym} 1320 570 0 1 {name=l142 lab=vdda}
C {lab_pin.sym} 1320 630 0 1 {name=l143 lab=n4}
C {lab_pin.sym} 1320 600 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 750 0 0 {name=M25n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l145 lab=b4}
C {lab_pin.sym} 1320 720 0 1 {name=l146 lab=n4}
C {lab_pin.sym} 1320 780 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1320 750 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M26a[31:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l149 lab=iref}
C {lab_pin.sym} 1520 -30 0 1 {name=l150 lab=d5}
C {lab_pin.sym} 1520 30 0 1 {name=l151 lab=m5}
C {lab_pin.sym} 1520 0 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=M26b[31:0] W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 1520 120 0 1 {name=l154 lab=m5}
C {lab_pin.sym} 1520 180 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 1520 150 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M27 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l157 lab=b5}
C {lab_pin.sym} 1520 270 0 1 {name=l158 lab=ibias}
C {lab_pin.sym} 1520 330 0 1 {name=l159 lab=d5}
C {lab_pin.sym} 1520 300 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M28 W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l161 lab=n5}
C {lab_pin.sym} 1520 420 0 1 {name=l162 lab=vdda}
C {lab_pin.sym} 1520 480 0 1 {name=l163 lab=d5}
C {lab_pin.sym} 1520 450 0 1 {name=l164 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M29p W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l165 lab=b5}
C {lab_pin.sym} 1520 570 0 1 {name=l166 lab=vdda}
C {lab_pin.sym} 1520 630 0 1 {name=l167 lab=n5}
C {lab_pin.sym} 1520 600 0 1 {name=l168 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M29n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l169 lab=b5}
C {lab_pin.sym} 1520 720 0 1 {name=l170 lab=n5}
C {lab_pin.sym} 1520 780 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 1520 750 0 1 {name=l172 lab=vssa}
