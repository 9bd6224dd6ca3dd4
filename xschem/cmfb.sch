v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: two plain differential pairs (out_p vs vcm, out_n vs vcm); the out-side currents feed the NMOS diode dmp, copied (cascoded) into the PMOS diode at cmc, which the ota's controlled output sources copy x1.1} -400 -900 0 0 0.4 0.4 {}
T {Loop sign: output CM up -> out-side current down -> cmc diode current down -> the ota's controlled sources give less -> CM down. 1.12 uA at the mid code: each tail is two tail units in series (0.37 uA), and the cmc branch carries half of both} -400 -860 0 0 0.25 0.25 {}
T {Sense pairs pfet_01v8_lvt W=1 L=4, well on the pair's common source (no junction on the ota's outputs, so no A0 loss when hot); gm/Id ~ 10/V keeps +-150 mV a side inside the pairs' linear range (optimum of rest error against swing error) and the loop's unity gain at 6-9 MHz} -400 -830 0 0 0.25 0.25 {}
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
T {sense pairs: out-side devices to dmp, vcm-side devices to dvc} 0 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MC1A W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 20 -280 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 20 -220 0 1 {name=l19 lab=dmp}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=MC1B W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 220 -280 0 1 {name=l22 lab=s1}
C {lab_pin.sym} 220 -220 0 1 {name=l23 lab=dvc}
C {lab_pin.sym} 220 -250 0 1 {name=l24 lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=MC2A W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 420 -280 0 1 {name=l26 lab=s2}
C {lab_pin.sym} 420 -220 0 1 {name=l27 lab=dmp}
C {lab_pin.sym} 420 -250 0 1 {name=l28 lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MC2B W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 620 -280 0 1 {name=l30 lab=s2}
C {lab_pin.sym} 620 -220 0 1 {name=l31 lab=dvc}
C {lab_pin.sym} 620 -250 0 1 {name=l32 lab=s2}
T {n-well to substrate junction of each pair's well (estimated: 10 um2, 13 um)} 800 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 800 -250 0 0 {name=DW1 model=model__parasitic__diode_pd2nw area=10 perim=13 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l33 lab=s1}
C {lab_pin.sym} 800 -220 0 1 {name=l34 lab=vssa}
C {sky130_fd_pr/diode.sym} 900 -250 0 0 {name=DW2 model=model__parasitic__diode_pd2nw area=10 perim=13 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=s2}
C {lab_pin.sym} 900 -220 0 1 {name=l36 lab=vssa}
T {NMOS diodes W=1 L=2 (lvt): dmp and dvc alike, so both sides of each pair see the same VDS; MNM copies dmp 1:1 through the cascode MNK (gate on s1, so MNM's VDS ~ dmp's at every corner: without it the copy ran 7-10% high at ff_hot)} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MND W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l37 lab=dmp}
C {lab_pin.sym} 20 20 0 1 {name=l38 lab=dmp}
C {lab_pin.sym} 20 80 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 20 50 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=MNV W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l41 lab=dvc}
C {lab_pin.sym} 220 20 0 1 {name=l42 lab=dvc}
C {lab_pin.sym} 220 80 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 220 50 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MNM W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l45 lab=dmp}
C {lab_pin.sym} 420 20 0 1 {name=l46 lab=cmk}
C {lab_pin.sym} 420 80 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 420 50 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MNK W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 420 -130 0 1 {name=l50 lab=cmc}
C {lab_pin.sym} 420 -70 0 1 {name=l51 lab=cmk}
C {lab_pin.sym} 420 -100 0 1 {name=l52 lab=vssa}
T {cmc diode: pfet_01v8_lvt W=1 L=2, the unit of the ota's controlled sources (W=1.1 L=2); small gates keep the cmc pole above 40 MHz (worst loop PM ~ 60 deg)} 600 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MPD W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l53 lab=cmc}
C {lab_pin.sym} 620 20 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 620 80 0 1 {name=l55 lab=cmc}
C {lab_pin.sym} 620 50 0 1 {name=l56 lab=vdda}
T {power-down: enb inverter; cmc, m1, m2 to vdda (the ota's controlled sources off); s1, s2, dmp, dvc, cmk to vssa} 800 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MIP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l57 lab=en}
C {lab_pin.sym} 820 -630 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 820 -570 0 1 {name=l59 lab=enb}
C {lab_pin.sym} 820 -600 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l61 lab=en}
C {lab_pin.sym} 820 -480 0 1 {name=l62 lab=enb}
C {lab_pin.sym} 820 -420 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 820 -450 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MCH1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l65 lab=en}
C {lab_pin.sym} 1020 -630 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1020 -570 0 1 {name=l67 lab=m1}
C {lab_pin.sym} 1020 -600 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MCH2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1220 -630 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 1220 -570 0 1 {name=l71 lab=m2}
C {lab_pin.sym} 1220 -600 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MCHC W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1420 -630 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 1420 -570 0 1 {name=l75 lab=cmc}
C {lab_pin.sym} 1420 -600 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MCL0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 1020 -330 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 1020 -270 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1020 -300 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MCL1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 1220 -330 0 1 {name=l82 lab=s2}
C {lab_pin.sym} 1220 -270 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1220 -300 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MCL2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 1420 -330 0 1 {name=l86 lab=dmp}
C {lab_pin.sym} 1420 -270 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1420 -300 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MCL3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1020 -180 0 1 {name=l90 lab=dvc}
C {lab_pin.sym} 1020 -120 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1020 -150 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MCL4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 1220 -180 0 1 {name=l94 lab=cmk}
C {lab_pin.sym} 1220 -120 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 1220 -150 0 1 {name=l96 lab=vssa}
