v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: subthreshold PTAT beta-multiplier on res_high_po, I = n*UT*ln(8)/R, sourced 5x into iref (the idac master's drain and gate).
Core branches 99 nA each at tt, iref 0.49 uA (0.36 uA ss -40 C, 0.65 uA ff 85 C). en = 0: pg to vdda, ng and ng2 to vssa, no current.
Supply: NMOS cascodes Mc5/Mc6 hold M6's drain at ng's level, so both sides of the K = 8 pair see the same VDS:
the reference moves 0.6 % from 1.62 to 1.98 V (it moved 3.4 % without them).
Iu (the DAC's unit current) scales as 1/R: R is 16 units of 40 um, and adding or removing units is the one number that rescales Iu.
Start-up: s is charged to vdda while en = 0 (and follows vdda through C1 on a supply ramp), M13 pulls pg down until the NMOS
branch runs; M15 (gate ng, W/L = 4/1) then discharges s, and the start-up carries no current.
M15 on ng2 (faster) left the core off on a 100 us supply ramp (docs/failures.md).
boost: not used by this cell in this cut (the port stays for the level above).} -200 -640 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=boost}
C {opin.sym} -200 -140 0 0 {name=p3 lab=iref}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdda}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vssa}
T {enb: local inverter (no static current); every small pfet L = 0.35} 20 -130 0 0 0.2 0.2 {}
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
T {core NMOS, weak inversion (IC about 0.05): K = 8 as 4 : 32 units W/L = 4/2, so that the
offset of M5 against M6 (sigma about 1.3 mV) is about 2 % of the 65 mV across R} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M5[3:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 520 270 0 1 {name=l10 lab=ng}
C {lab_pin.sym} 520 330 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 520 300 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M6[31:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 720 270 0 1 {name=l14 lab=x6}
C {lab_pin.sym} 720 330 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 720 300 0 1 {name=l16 lab=vssa}
T {cascodes: Mc5 diode on M5, Mc6 gate ng2 holds x6 at about ng} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=Mc5[1:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l17 lab=ng2}
C {lab_pin.sym} 520 120 0 1 {name=l18 lab=ng2}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=ng}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mc6[1:0] W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l21 lab=ng2}
C {lab_pin.sym} 720 120 0 1 {name=l22 lab=pg}
C {lab_pin.sym} 720 180 0 1 {name=l23 lab=x6}
C {lab_pin.sym} 720 150 0 1 {name=l24 lab=vssa}
T {core PMOS mirror 1:1 and output 5x (M9[4:0], iref = 5 Ic), pfet_01v8 W/L = 2/8, moderate to strong inversion:
16 um2 each against their mismatch, small enough that pg settles in about 1 us} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 720 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M8 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 520 -30 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 520 30 0 1 {name=l31 lab=ng2}
C {lab_pin.sym} 520 0 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M9[4:0] W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=iref}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vdda}
T {R = 16 x 40 um of res_high_po W = 0.35 in series, about 0.66 Mohm: 65 mV at 99 nA (tt)} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 650 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 620 0 1 {name=l37 lab=rs}
C {lab_pin.sym} 500 680 0 1 {name=l38 lab=r1}
C {lab_pin.sym} 480 650 0 0 {name=l39 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 650 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 620 0 1 {name=l40 lab=r1}
C {lab_pin.sym} 600 680 0 1 {name=l41 lab=r2}
C {lab_pin.sym} 580 650 0 0 {name=l42 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 700 650 0 0 {name=R3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 620 0 1 {name=l43 lab=r2}
C {lab_pin.sym} 700 680 0 1 {name=l44 lab=r3}
C {lab_pin.sym} 680 650 0 0 {name=l45 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 800 650 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 620 0 1 {name=l46 lab=r3}
C {lab_pin.sym} 800 680 0 1 {name=l47 lab=r4}
C {lab_pin.sym} 780 650 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 900 650 0 0 {name=R5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 620 0 1 {name=l49 lab=r4}
C {lab_pin.sym} 900 680 0 1 {name=l50 lab=r5}
C {lab_pin.sym} 880 650 0 0 {name=l51 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 650 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 620 0 1 {name=l52 lab=r5}
C {lab_pin.sym} 1000 680 0 1 {name=l53 lab=r6}
C {lab_pin.sym} 980 650 0 0 {name=l54 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1100 650 0 0 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 620 0 1 {name=l55 lab=r6}
C {lab_pin.sym} 1100 680 0 1 {name=l56 lab=r7}
C {lab_pin.sym} 1080 650 0 0 {name=l57 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1200 650 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 620 0 1 {name=l58 lab=r7}
C {lab_pin.sym} 1200 680 0 1 {name=l59 lab=r8}
C {lab_pin.sym} 1180 650 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 650 0 0 {name=R9 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 620 0 1 {name=l61 lab=r8}
C {lab_pin.sym} 1300 680 0 1 {name=l62 lab=r9}
C {lab_pin.sym} 1280 650 0 0 {name=l63 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1400 650 0 0 {name=R10 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 620 0 1 {name=l64 lab=r9}
C {lab_pin.sym} 1400 680 0 1 {name=l65 lab=r10}
C {lab_pin.sym} 1380 650 0 0 {name=l66 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1500 650 0 0 {name=R11 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 620 0 1 {name=l67 lab=r10}
C {lab_pin.sym} 1500 680 0 1 {name=l68 lab=r11}
C {lab_pin.sym} 1480 650 0 0 {name=l69 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1600 650 0 0 {name=R12 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 620 0 1 {name=l70 lab=r11}
C {lab_pin.sym} 1600 680 0 1 {name=l71 lab=r12}
C {lab_pin.sym} 1580 650 0 0 {name=l72 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1700 650 0 0 {name=R13 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 620 0 1 {name=l73 lab=r12}
C {lab_pin.sym} 1700 680 0 1 {name=l74 lab=r13}
C {lab_pin.sym} 1680 650 0 0 {name=l75 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 650 0 0 {name=R14 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 620 0 1 {name=l76 lab=r13}
C {lab_pin.sym} 1800 680 0 1 {name=l77 lab=r14}
C {lab_pin.sym} 1780 650 0 0 {name=l78 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1900 650 0 0 {name=R15 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 620 0 1 {name=l79 lab=r14}
C {lab_pin.sym} 1900 680 0 1 {name=l80 lab=r15}
C {lab_pin.sym} 1880 650 0 0 {name=l81 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2000 650 0 0 {name=R16 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 620 0 1 {name=l82 lab=r15}
C {lab_pin.sym} 2000 680 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1980 650 0 0 {name=l84 lab=vssa}
T {en clamps: pg to vdda, ng and ng2 to vssa} 1060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M10 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1120 -30 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 1120 30 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1120 0 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1120 120 0 1 {name=l90 lab=ng}
C {lab_pin.sym} 1120 180 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1120 150 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 1120 270 0 1 {name=l94 lab=ng2}
C {lab_pin.sym} 1120 330 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 1120 300 0 1 {name=l96 lab=vssa}
T {start-up: M12 precharges s while en = 0; C1 (100 fF) couples s to vdda on a supply ramp;\nM13 (L = 4, a weak pull) pulls pg down only while s is high and en = 1 (M14); M15 discharges s} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M12 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l97 lab=en}
C {lab_pin.sym} 1320 -30 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 1320 30 0 1 {name=l99 lab=s}
C {lab_pin.sym} 1320 0 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1500 30 0 1 {name=l102 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M13 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=l103 lab=s}
C {lab_pin.sym} 1320 120 0 1 {name=l104 lab=pg}
C {lab_pin.sym} 1320 180 0 1 {name=l105 lab=sx}
C {lab_pin.sym} 1320 150 0 1 {name=l106 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l107 lab=en}
C {lab_pin.sym} 1320 270 0 1 {name=l108 lab=sx}
C {lab_pin.sym} 1320 330 0 1 {name=l109 lab=vssa}
C {lab_pin.sym} 1320 300 0 1 {name=l110 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l111 lab=ng}
C {lab_pin.sym} 1520 120 0 1 {name=l112 lab=s}
C {lab_pin.sym} 1520 180 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 1520 150 0 1 {name=l114 lab=vssa}
