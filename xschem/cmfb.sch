v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: integrating common-mode feedback. Two differential pairs (out_p vs vcm, out_n vs vcm); the out-side currents feed the NMOS diode dmp, mirrored 1:1 onto cmc, where the vcm-side currents arrive: cmc integrates their difference on RZ + CZ and drives the ota's common-mode sinks (MX, gate cmc)} -400 -900 0 0 0.4 0.4 {}
T {Loop sign: output CM up -> vcm-side current up and out-side current down -> cmc up -> the ota's sinks take more -> CM down. The integrator leaves no static error from the ota's current mismatch (the first cut's proportional loop left 29-143 mV over 8 seeds): what remains is the sense pairs' offset and the mirror's, /g_s (~5 uS): cm_err_mv <= 19.7 mV over 8 seeds at +-150 mV a side, <= 11.0 mV at rest (ota bench, tt, schematic).} -400 -860 0 0 0.25 0.25 {}
T {Zero: RZ (sixteen res_high_po strips W=0.35 L=9 in series, ~150 kohm, as drawn) in series with CZ + CK (cap_mim_m3_1, ~1.65 pF) puts the loop's zero near 0.64 MHz, among the lowest unity gains (0.5 MHz: the replica at the ramp's start, code 0, ss_cold) and below the rest (up to 8 MHz: the replica's hold at code 63); worst phase margin 48.3 deg (stab bench, schematic with the drawn core's wiring lumped: the core's v1 loop at code 0, ff_hot, where the DAC's span of 3.1:1 leaves its lowest current; fourteen strips left that loop at 44.3 deg, eighteen the replica's hold at code 63 at 46.0 deg, ten 44.4 deg at the mid code). RZ larger moves the cmc pole (RZ x the node's ~20 fF plus ~55 fF of wiring in the core) into the loop; CZ smaller moves the zero up.} -400 -830 0 0 0.25 0.25 {}
T {Sense pairs pfet_01v8_lvt W=2 L=4 (8 um2: offset sigma ~3.9 mV a device; gm/Id ~13, so +-150 mV a side stays inside the pairs' range), well on the pair's common source (no junction on the ota's outputs). 0.74 uA at the mid code: each tail is two tail units in series (0.37 uA).} -400 -800 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=out_p}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=out_n}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vcm}
C {opin.sym} -380 -510 0 0 {name=p4 lab=cmc}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=bias}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=en}
C {iopin.sym} -380 -420 0 0 {name=p7 lab=vdda}
C {iopin.sym} -380 -390 0 0 {name=p8 lab=vssa}
T {tails: two tail units in series = half a unit} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MT1A W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=m1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MT1B W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 20 -480 0 1 {name=l6 lab=m1}
C {lab_pin.sym} 20 -420 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MT2A W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 420 -630 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=m2}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MT2B W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 420 -480 0 1 {name=l14 lab=m2}
C {lab_pin.sym} 420 -420 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 420 -450 0 1 {name=l16 lab=vdda}
T {sense pairs: out-side devices to dmp, vcm-side devices to cmc} 0 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MC1A W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 20 -280 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 20 -220 0 1 {name=l19 lab=dmp}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=MC1B W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 220 -280 0 1 {name=l22 lab=s1}
C {lab_pin.sym} 220 -220 0 1 {name=l23 lab=cmc}
C {lab_pin.sym} 220 -250 0 1 {name=l24 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=MC2A W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 420 -280 0 1 {name=l26 lab=s2}
C {lab_pin.sym} 420 -220 0 1 {name=l27 lab=dmp}
C {lab_pin.sym} 420 -250 0 1 {name=l28 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MC2B W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 620 -280 0 1 {name=l30 lab=s2}
C {lab_pin.sym} 620 -220 0 1 {name=l31 lab=cmc}
C {lab_pin.sym} 620 -250 0 1 {name=l32 lab=s2}
T {n-well to substrate junction of each pair's well (estimated: 10 um2, 13 um)} 800 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 800 -250 0 0 {name=DW1 model=model__parasitic__diode_pd2nw area=10 perim=13 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 800 -220 0 1 {name=l34 lab=vssa}
C {sky130_fd_pr/diode.sym} 900 -250 0 0 {name=DW2 model=model__parasitic__diode_pd2nw area=10 perim=13 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 900 -220 0 1 {name=l36 lab=vssa}
T {mirror dmp -> cmc: nfet_01v8 W=3 L=3 (standard Vt, 9 um2: ~2% a device against 7-15% for a small lvt device; at W=2 L=2 the cm error reached 27.8 mV over 8 seeds); VGS ~0.6 V leaves the sense devices 0.4 V; its pole (half of the loop's signal passes it) is one of the loop's lags} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MND W=3 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l37 lab=dmp}
C {lab_pin.sym} 20 20 0 1 {name=l38 lab=dmp}
C {lab_pin.sym} 20 80 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 20 50 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MNM W=3 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l41 lab=dmp}
C {lab_pin.sym} 220 20 0 1 {name=l42 lab=cmc}
C {lab_pin.sym} 220 80 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 220 50 0 1 {name=l44 lab=vssa}
T {loop zero: RZ from cmc to cz; CZ (24 x 24 um) from cz to vssa and CK (9.375 x 24 um, as drawn in the CMFB's row of capacitors) from cz to en (top plates on cz), ~1.65 pF together. CK (28% of it) is a start charge: en's rising edge lifts cz by ~0.28 vdda (0.45-0.55 V), near where cmc rests (0.45-0.58 V), so the output common mode is back within 1% 0.7-1.2 us after en (1.6-2.2 us with cz starting at vssa, the outputs running to vdda meanwhile)} 400 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 50 0 0 {name=CZ model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 1 {name=l48 lab=cz}
C {lab_pin.sym} 600 80 0 1 {name=l49 lab=vssa}
T {power-down: enb inverter; m1, m2 to vdda; s1, s2, dmp and cmc (the ota's sinks off) to vssa; cz to vssa through RZ (no current flows)} 800 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MIP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l50 lab=en}
C {lab_pin.sym} 820 -630 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 820 -570 0 1 {name=l52 lab=enb}
C {lab_pin.sym} 820 -600 0 1 {name=l53 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l54 lab=en}
C {lab_pin.sym} 820 -480 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 820 -420 0 1 {name=l56 lab=vssa}
C {lab_pin.sym} 820 -450 0 1 {name=l57 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MCH1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1020 -630 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1020 -570 0 1 {name=l60 lab=m1}
C {lab_pin.sym} 1020 -600 0 1 {name=l61 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MCH2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 -630 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1220 -570 0 1 {name=l64 lab=m2}
C {lab_pin.sym} 1220 -600 0 1 {name=l65 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MCL0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1020 -330 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 1020 -270 0 1 {name=l68 lab=vssa}
C {lab_pin.sym} 1020 -300 0 1 {name=l69 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MCL1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 1220 -330 0 1 {name=l71 lab=s2}
C {lab_pin.sym} 1220 -270 0 1 {name=l72 lab=vssa}
C {lab_pin.sym} 1220 -300 0 1 {name=l73 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MCL2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1420 -330 0 1 {name=l75 lab=dmp}
C {lab_pin.sym} 1420 -270 0 1 {name=l76 lab=vssa}
C {lab_pin.sym} 1420 -300 0 1 {name=l77 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MCL3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1020 -180 0 1 {name=l79 lab=cmc}
C {lab_pin.sym} 1020 -120 0 1 {name=l80 lab=vssa}
C {lab_pin.sym} 1020 -150 0 1 {name=l81 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 50 0 0 {name=CK model=cap_mim_m3_1 W=9.375 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 20 0 1 {name=l900 lab=cz}
C {lab_pin.sym} 700 80 0 1 {name=l901 lab=en}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=RZ0 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 1 {name=l1001 lab=rz1}
C {lab_pin.sym} 400 280 0 1 {name=l1002 lab=cz}
C {lab_pin.sym} 380 250 0 0 {name=l1003 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 460 250 0 0 {name=RZ1 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 220 0 1 {name=l1004 lab=rz2}
C {lab_pin.sym} 460 280 0 1 {name=l1005 lab=rz1}
C {lab_pin.sym} 440 250 0 0 {name=l1006 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 250 0 0 {name=RZ2 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 220 0 1 {name=l1007 lab=rz3}
C {lab_pin.sym} 520 280 0 1 {name=l1008 lab=rz2}
C {lab_pin.sym} 500 250 0 0 {name=l1009 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 580 250 0 0 {name=RZ3 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 220 0 1 {name=l1010 lab=rz4}
C {lab_pin.sym} 580 280 0 1 {name=l1011 lab=rz3}
C {lab_pin.sym} 560 250 0 0 {name=l1012 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 640 250 0 0 {name=RZ4 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 220 0 1 {name=l1013 lab=rz5}
C {lab_pin.sym} 640 280 0 1 {name=l1014 lab=rz4}
C {lab_pin.sym} 620 250 0 0 {name=l1015 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 700 250 0 0 {name=RZ5 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 220 0 1 {name=l1016 lab=rz6}
C {lab_pin.sym} 700 280 0 1 {name=l1017 lab=rz5}
C {lab_pin.sym} 680 250 0 0 {name=l1018 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 760 250 0 0 {name=RZ6 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 220 0 1 {name=l1019 lab=rz7}
C {lab_pin.sym} 760 280 0 1 {name=l1020 lab=rz6}
C {lab_pin.sym} 740 250 0 0 {name=l1021 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 370 0 0 {name=RZ7 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 340 0 1 {name=l1022 lab=rz8}
C {lab_pin.sym} 400 400 0 1 {name=l1023 lab=rz7}
C {lab_pin.sym} 380 370 0 0 {name=l1024 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 460 370 0 0 {name=RZ8 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 340 0 1 {name=l1025 lab=rz9}
C {lab_pin.sym} 460 400 0 1 {name=l1026 lab=rz8}
C {lab_pin.sym} 440 370 0 0 {name=l1027 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 370 0 0 {name=RZ9 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 340 0 1 {name=l1028 lab=rz10}
C {lab_pin.sym} 520 400 0 1 {name=l1029 lab=rz9}
C {lab_pin.sym} 500 370 0 0 {name=l1030 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 580 370 0 0 {name=RZ10 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 340 0 1 {name=l1031 lab=rz11}
C {lab_pin.sym} 580 400 0 1 {name=l1032 lab=rz10}
C {lab_pin.sym} 560 370 0 0 {name=l1033 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 640 370 0 0 {name=RZ11 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 340 0 1 {name=l1034 lab=rz12}
C {lab_pin.sym} 640 400 0 1 {name=l1035 lab=rz11}
C {lab_pin.sym} 620 370 0 0 {name=l1036 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 700 370 0 0 {name=RZ12 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 340 0 1 {name=l1037 lab=rz13}
C {lab_pin.sym} 700 400 0 1 {name=l1038 lab=rz12}
C {lab_pin.sym} 680 370 0 0 {name=l1039 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 760 370 0 0 {name=RZ13 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 340 0 1 {name=l1040 lab=rz14}
C {lab_pin.sym} 760 400 0 1 {name=l1041 lab=rz13}
C {lab_pin.sym} 740 370 0 0 {name=l1042 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 490 0 0 {name=RZ14 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 460 0 1 {name=l1043 lab=rz15}
C {lab_pin.sym} 400 520 0 1 {name=l1044 lab=rz14}
C {lab_pin.sym} 380 490 0 0 {name=l1045 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 460 490 0 0 {name=RZ15 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 460 0 1 {name=l1046 lab=cmc}
C {lab_pin.sym} 460 520 0 1 {name=l1047 lab=rz15}
C {lab_pin.sym} 440 490 0 0 {name=l1048 lab=vssa}
