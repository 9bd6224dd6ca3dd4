v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: res_high_po string from vref to vssa: outer | 57 | 7 | 57 | outer from the top, the middle 121 units of Ru
(W = 8, L = 5.44: 43.5 um^2, about 221 ohm, each head on the same side) and each outer section two plain resistors of
about 181.5 Ru. For vref = 1.2 V: vth_p/vth_n = 0.6 V +- 0.150 V (Vth = 121/484 vref = 0.300 V), vs_p/vs_n = 0.6 V
+- 8.7 mV (Vs = 7/484 vref), r = Vth/Vs = 121/7 = 17.29 from unit counts alone: r carries the replica's fine trim
(design review WR-2: C_R is 12 units of the filter's MIM unit; the lock's cutoff is r*C_R/(2*sqrt(2)*N*Tclk*C2tot)).
Tap impedance about 27 kohm (tt) at the vs taps, string current 11 uA; en = 0 opens the string (no current,
taps at vref). pol = 1 swaps vs_p <-> vs_n and vth_p <-> vth_n through tgates.} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vref}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=pol}
C {opin.sym} -120 -210 0 0 {name=p4 lab=vs_p}
C {opin.sym} -120 -180 0 0 {name=p5 lab=vs_n}
C {opin.sym} -120 -150 0 0 {name=p6 lab=vth_p}
C {opin.sym} -120 -120 0 0 {name=p7 lab=vth_n}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=vdda}
C {iopin.sym} -200 -60 0 0 {name=p9 lab=vssa}
T {top: 2 x 90.75 Ru (W = 1.41, L = 87)} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1[1:0] W=1.41 L=87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=vref,ot}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=ot,thp}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vssa}
T {57 units: thp to sp} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2[56:0] W=8 L=5.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=thp,ua[55:0]}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=ua[55:0],sp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vssa}
T {7 units: sp to sn} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R3[6:0] W=8 L=5.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=sp,um[5:0]}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=um[5:0],sn}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=vssa}
T {57 units: sn to thn} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R4[56:0] W=8 L=5.44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l10 lab=sn,ub[55:0]}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=ub[55:0],thn}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=vssa}
T {bottom: 2 x 90.75 Ru} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R5[1:0] W=1.41 L=87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=thn,ob}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=ob,nb}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vssa}
T {en switch: W/L = 20/0.5, about 0.1 kohm (1 mV of common
mode at 11 uA; a series resistance at the end of the string
leaves r unchanged); L = 0.5 for low leakage when off} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l16 lab=en}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1120 30 0 1 {name=l18 lab=vssa}
C {lab_pin.sym} 1120 0 0 1 {name=l19 lab=vssa}
T {polb inverter (pfet L = 0.35 for low leakage)} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=M2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l20 lab=pol}
C {lab_pin.sym} 120 220 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 120 280 0 1 {name=l22 lab=polb}
C {lab_pin.sym} 120 250 0 1 {name=l23 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l24 lab=pol}
C {lab_pin.sym} 120 370 0 1 {name=l25 lab=polb}
C {lab_pin.sym} 120 430 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 120 400 0 1 {name=l27 lab=vssa}
T {pol swap: pol = 0 passes sp, sn, thp, thn straight; pol = 1 crosses both pairs} 300 170 0 0 0.2 0.2 {}
C {tgate.sym} 400 250 0 0 {name=x1}
C {lab_pin.sym} 340 250 0 0 {name=l28 lab=sp}
C {lab_pin.sym} 460 250 0 1 {name=l29 lab=vs_p}
C {lab_pin.sym} 400 210 0 1 {name=l30 lab=polb}
C {lab_pin.sym} 400 290 0 1 {name=l31 lab=pol}
C {lab_pin.sym} 380 210 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 420 290 0 1 {name=l33 lab=vssa}
C {tgate.sym} 400 400 0 0 {name=x2}
C {lab_pin.sym} 340 400 0 0 {name=l34 lab=sn}
C {lab_pin.sym} 460 400 0 1 {name=l35 lab=vs_p}
C {lab_pin.sym} 400 360 0 1 {name=l36 lab=pol}
C {lab_pin.sym} 400 440 0 1 {name=l37 lab=polb}
C {lab_pin.sym} 380 360 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 420 440 0 1 {name=l39 lab=vssa}
C {tgate.sym} 600 250 0 0 {name=x3}
C {lab_pin.sym} 540 250 0 0 {name=l40 lab=sn}
C {lab_pin.sym} 660 250 0 1 {name=l41 lab=vs_n}
C {lab_pin.sym} 600 210 0 1 {name=l42 lab=polb}
C {lab_pin.sym} 600 290 0 1 {name=l43 lab=pol}
C {lab_pin.sym} 580 210 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 620 290 0 1 {name=l45 lab=vssa}
C {tgate.sym} 600 400 0 0 {name=x4}
C {lab_pin.sym} 540 400 0 0 {name=l46 lab=sp}
C {lab_pin.sym} 660 400 0 1 {name=l47 lab=vs_n}
C {lab_pin.sym} 600 360 0 1 {name=l48 lab=pol}
C {lab_pin.sym} 600 440 0 1 {name=l49 lab=polb}
C {lab_pin.sym} 580 360 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 620 440 0 1 {name=l51 lab=vssa}
C {tgate.sym} 800 250 0 0 {name=x5}
C {lab_pin.sym} 740 250 0 0 {name=l52 lab=thp}
C {lab_pin.sym} 860 250 0 1 {name=l53 lab=vth_p}
C {lab_pin.sym} 800 210 0 1 {name=l54 lab=polb}
C {lab_pin.sym} 800 290 0 1 {name=l55 lab=pol}
C {lab_pin.sym} 780 210 0 0 {name=l56 lab=vdda}
C {lab_pin.sym} 820 290 0 1 {name=l57 lab=vssa}
C {tgate.sym} 800 400 0 0 {name=x6}
C {lab_pin.sym} 740 400 0 0 {name=l58 lab=thn}
C {lab_pin.sym} 860 400 0 1 {name=l59 lab=vth_p}
C {lab_pin.sym} 800 360 0 1 {name=l60 lab=pol}
C {lab_pin.sym} 800 440 0 1 {name=l61 lab=polb}
C {lab_pin.sym} 780 360 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 820 440 0 1 {name=l63 lab=vssa}
C {tgate.sym} 1000 250 0 0 {name=x7}
C {lab_pin.sym} 940 250 0 0 {name=l64 lab=thn}
C {lab_pin.sym} 1060 250 0 1 {name=l65 lab=vth_n}
C {lab_pin.sym} 1000 210 0 1 {name=l66 lab=polb}
C {lab_pin.sym} 1000 290 0 1 {name=l67 lab=pol}
C {lab_pin.sym} 980 210 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 1020 290 0 1 {name=l69 lab=vssa}
C {tgate.sym} 1000 400 0 0 {name=x8}
C {lab_pin.sym} 940 400 0 0 {name=l70 lab=thp}
C {lab_pin.sym} 1060 400 0 1 {name=l71 lab=vth_n}
C {lab_pin.sym} 1000 360 0 1 {name=l72 lab=pol}
C {lab_pin.sym} 1000 440 0 1 {name=l73 lab=polb}
C {lab_pin.sym} 980 360 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 1020 440 0 1 {name=l75 lab=vssa}
