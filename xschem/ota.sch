v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential symmetrical current-mirror transconductor, two summing DTMOS pairs (A and B): i(out_p) = Gm*((ina_p-ina_n)+(inb_p-inb_n))} -400 -1000 0 0 0.4 0.4 {}
T {Each pair's drain currents are summed side by side in a diode-connected NMOS (dp: ina_p and inb_p devices, dn: ina_n and inb_n) and mirrored 1:1 to the outputs. Gm = (gm/Id)*Id/2 = 8.2 uS a pair at the mid code (tt).} -400 -960 0 0 0.25 0.25 {}
T {Output source a side: 2 1/3 tail units on bias (1.80 uA at the mid code), 0.26 uA more than the mirror gives; the cmfb's sink MX (gate cmc) takes the rest, so the common mode is set by an NMOS sink that can always pull the outputs down. The surplus covers the mirrors' mismatch: MX's current is 230 nA with a spread of about 70 nA over 8 seeds (ota bench, tt; a quarter unit, 190 nA, lost the common mode on 2 of 8 seeds). Tail units: 4 (pairs) + 4 2/3 (output sources) = 6.6 uA at the mid code.} -400 -930 0 0 0.25 0.25 {}
T {en = 0: bias is pulled to vdda at the top level and cmc to vssa by the cmfb (no current); enb clamps outputs, mirror, tail and output-source nodes to vssa, the series units' middles to vdda. At en the followers MFLP/MFLN lift pp/pn to about vdda - 0.8 V before bias falls, so the fall of bias (coupled through the W=16 cascodes' gates, whose wells are pp/pn) can no longer pull pp/pn under vssa.} -400 -900 0 0 0.25 0.25 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ina_p}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ina_n}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inb_p}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inb_n}
C {opin.sym} -380 -480 0 0 {name=p5 lab=out_p}
C {opin.sym} -380 -450 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=cmc}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=bias}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=en}
C {iopin.sym} -380 -330 0 0 {name=p10 lab=vdda}
C {iopin.sym} -380 -300 0 0 {name=p11 lab=vssa}
T {pair tails: two tail units a pair (W=2 L=8, gate on bias): 0.77 uA a device at the mid code} 0 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MTA1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MTA2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 220 -630 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MTB1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 420 -630 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=sb}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MTB2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 620 -630 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdda}
T {input pairs, DTMOS: gate = own n-well; W/L = 40, weak inversion (gm/Id ~ 24/V with the well, VSG 0.26 V at tt, 0.10 V at ff_hot); drain junction 3.2 um2 (nf = 4) is most of the mirror node's capacitance} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MA1 W=22 L=0.55 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l17 lab=ina_p}
C {lab_pin.sym} 20 -430 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=ina_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MA2 W=22 L=0.55 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l21 lab=ina_n}
C {lab_pin.sym} 220 -430 0 1 {name=l22 lab=sa}
C {lab_pin.sym} 220 -370 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=ina_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MB1 W=22 L=0.55 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l25 lab=inb_p}
C {lab_pin.sym} 420 -430 0 1 {name=l26 lab=sb}
C {lab_pin.sym} 420 -370 0 1 {name=l27 lab=dp}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=inb_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MB2 W=22 L=0.55 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l29 lab=inb_n}
C {lab_pin.sym} 620 -430 0 1 {name=l30 lab=sb}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=inb_n}
T {n-well to substrate junction of each DTMOS well (estimated: 27 um2, 21 um)} 800 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 800 -400 0 0 {name=DA1 model=model__parasitic__diode_pd2nw area=27 perim=21 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l33 lab=ina_p}
C {lab_pin.sym} 800 -370 0 1 {name=l34 lab=vssa}
C {sky130_fd_pr/diode.sym} 900 -400 0 0 {name=DA2 model=model__parasitic__diode_pd2nw area=27 perim=21 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l35 lab=ina_n}
C {lab_pin.sym} 900 -370 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/diode.sym} 1000 -400 0 0 {name=DB1 model=model__parasitic__diode_pd2nw area=27 perim=21 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=l37 lab=inb_p}
C {lab_pin.sym} 1000 -370 0 1 {name=l38 lab=vssa}
C {sky130_fd_pr/diode.sym} 1100 -400 0 0 {name=DB2 model=model__parasitic__diode_pd2nw area=27 perim=21 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l39 lab=inb_n}
C {lab_pin.sym} 1100 -370 0 1 {name=l40 lab=vssa}
T {NMOS mirror a side: diode MND (gate dp) with its cascode MNJ, output MNO with its cascode MNK; MND = MNO = two W=0.5 L=0.5 halves (as drawn, common centroid with dummies; moderate inversion) on identical degeneration resistors (23 mV, gm*R ~ 0.4). The mirror pole (fp >= 50 MHz at ss, 85 C, 1.62 V) sets the size: at 1.54 uA a branch the node's capacitance (pair drains, the two gates, the cascodes' sources) allows (gm/Id)eff ~ 12, so the ratio's sigma is ~6% a side (kit mismatch); larger gates lower fp faster than they improve matching (docs/failures.md).} 0 -280 0 0 0.25 0.25 {}
T {Cascodes W=3 L=1.5 (lvt) take their gates from the pair tails: MNJ on sa, MNK on sb (no bias branch). Both bottom devices then sit at VDS ~ 0.2-0.35 V, so the 1:1 ratio holds at every corner; L = 1.5 holds A0 >= 60 dB at ff_hot (L = 1: 57.9 dB), their source capacitance (~19 fF) is one of the poles that make fp.} 0 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MNJP W=3 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l41 lab=sa}
C {lab_pin.sym} 20 -130 0 1 {name=l42 lab=dp}
C {lab_pin.sym} 20 -70 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 20 -100 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MNKP W=3 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 220 -130 0 1 {name=l50 lab=out_p}
C {lab_pin.sym} 220 -70 0 1 {name=l51 lab=yp}
C {lab_pin.sym} 220 -100 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MNJN W=3 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l57 lab=sa}
C {lab_pin.sym} 420 -130 0 1 {name=l58 lab=dn}
C {lab_pin.sym} 420 -70 0 1 {name=l59 lab=xn}
C {lab_pin.sym} 420 -100 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MNKN W=3 L=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 620 -130 0 1 {name=l66 lab=out_n}
C {lab_pin.sym} 620 -70 0 1 {name=l67 lab=yn}
C {lab_pin.sym} 620 -100 0 1 {name=l68 lab=vssa}
T {mirror degeneration, as drawn: two res_high_po strips (W=0.35 L=8) in series under each bottom device, about 16 kohm (the kit's model adds a head per strip)} 0 200 0 0 0.25 0.25 {}
T {output sources a side: two tail units (MPF0, MPF1) and three in series (MPH1-MPH3: a third of a unit, ~5% low), all on bias: strong inversion (gm/Id ~5.5), so their noise is small. No fixed source may exceed what the mirrors give when the next stage's pairs are off: the cmfb's sink MX can take the whole 1.80 uA (gate up to ~1 V), which ends the false state with every filter node near vdda (docs/failures.md).} 1300 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MPF0P W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 0 {name=l85 lab=bias}
C {lab_pin.sym} 1320 -630 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 1320 -570 0 1 {name=l87 lab=pp}
C {lab_pin.sym} 1320 -600 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=MPF1P W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -600 0 0 {name=l97 lab=bias}
C {lab_pin.sym} 1720 -630 0 1 {name=l98 lab=vdda}
C {lab_pin.sym} 1720 -570 0 1 {name=l99 lab=pp}
C {lab_pin.sym} 1720 -600 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=MPF0N W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 -600 0 0 {name=l101 lab=bias}
C {lab_pin.sym} 1920 -630 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 1920 -570 0 1 {name=l103 lab=pn}
C {lab_pin.sym} 1920 -600 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -600 0 0 {name=MPF1N W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 -600 0 0 {name=l113 lab=bias}
C {lab_pin.sym} 2320 -630 0 1 {name=l114 lab=vdda}
C {lab_pin.sym} 2320 -570 0 1 {name=l115 lab=pn}
C {lab_pin.sym} 2320 -600 0 1 {name=l116 lab=vdda}
T {output PMOS cascodes, gate on bias, well on their own source (no body effect): pp = bias + 0.3-0.6 V leaves the sources 0.39-0.55 V; W=16 L=0.5 (four fingers of 4, as drawn) for a low VSG} 1300 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=MPKP W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l117 lab=bias}
C {lab_pin.sym} 1320 -180 0 1 {name=l118 lab=pp}
C {lab_pin.sym} 1320 -120 0 1 {name=l119 lab=out_p}
C {lab_pin.sym} 1320 -150 0 1 {name=l120 lab=pp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=MPKN W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l121 lab=bias}
C {lab_pin.sym} 1520 -180 0 1 {name=l122 lab=pn}
C {lab_pin.sym} 1520 -120 0 1 {name=l123 lab=out_n}
C {lab_pin.sym} 1520 -150 0 1 {name=l124 lab=pn}
T {n-well to substrate junction of each cascode's well (estimated: 26 um2, 37 um)} 1700 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1700 -150 0 0 {name=DKP model=model__parasitic__diode_pd2nw area=26 perim=37 spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 1 {name=l125 lab=pp}
C {lab_pin.sym} 1700 -120 0 1 {name=l126 lab=vssa}
C {sky130_fd_pr/diode.sym} 1800 -150 0 0 {name=DKN model=model__parasitic__diode_pd2nw area=26 perim=37 spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 1 {name=l127 lab=pn}
C {lab_pin.sym} 1800 -120 0 1 {name=l128 lab=vssa}
T {power-down: enb inverter (small pfets at L >= 0.35); series units' middles to vdda; every other node the block owns to vssa. Start-up level clamps MFLP/MFLN: nfet_01v8 W=0.42 L=1 from vdda to pp/pn, gate en: off in power-down (gate at vssa), they source current only while pp < en - Vt (about 1.0 V at tt, 0.8 V at ss_cold); running, pp sits 0.4-0.56 V under vdda with a 1.3-1.4 V body bias, so they leak 1.4 nA at ff_hot (0.08% of the source) and 0.02 nA at tt} 1300 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MIP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l129 lab=en}
C {lab_pin.sym} 1320 70 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} 1320 130 0 1 {name=l131 lab=enb}
C {lab_pin.sym} 1320 100 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MIN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l133 lab=en}
C {lab_pin.sym} 1320 270 0 1 {name=l134 lab=enb}
C {lab_pin.sym} 1320 330 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 1320 300 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MCHP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l137 lab=en}
C {lab_pin.sym} 1520 70 0 1 {name=l138 lab=vdda}
C {lab_pin.sym} 1520 130 0 1 {name=l139 lab=mfp}
C {lab_pin.sym} 1520 100 0 1 {name=l140 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MCHN W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l141 lab=en}
C {lab_pin.sym} 1720 70 0 1 {name=l142 lab=vdda}
C {lab_pin.sym} 1720 130 0 1 {name=l143 lab=mfn}
C {lab_pin.sym} 1720 100 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MCL0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 1520 470 0 1 {name=l146 lab=out_p}
C {lab_pin.sym} 1520 530 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 1520 500 0 1 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MCL1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 500 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 1720 470 0 1 {name=l150 lab=out_n}
C {lab_pin.sym} 1720 530 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 1720 500 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MCL2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 500 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 1920 470 0 1 {name=l154 lab=dp}
C {lab_pin.sym} 1920 530 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 1920 500 0 1 {name=l156 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MCL3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 2120 470 0 1 {name=l158 lab=dn}
C {lab_pin.sym} 2120 530 0 1 {name=l159 lab=vssa}
C {lab_pin.sym} 2120 500 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MCL4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 500 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 2320 470 0 1 {name=l162 lab=pp}
C {lab_pin.sym} 2320 530 0 1 {name=l163 lab=vssa}
C {lab_pin.sym} 2320 500 0 1 {name=l164 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MCL5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 500 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 2520 470 0 1 {name=l166 lab=pn}
C {lab_pin.sym} 2520 530 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 2520 500 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MCL6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 1520 670 0 1 {name=l170 lab=sa}
C {lab_pin.sym} 1520 730 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 1520 700 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MCL7 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l173 lab=enb}
C {lab_pin.sym} 1720 670 0 1 {name=l174 lab=sb}
C {lab_pin.sym} 1720 730 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 1720 700 0 1 {name=l176 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MCL8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 700 0 0 {name=l177 lab=enb}
C {lab_pin.sym} 1920 670 0 1 {name=l178 lab=xp}
C {lab_pin.sym} 1920 730 0 1 {name=l179 lab=vssa}
C {lab_pin.sym} 1920 700 0 1 {name=l180 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MCL9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 700 0 0 {name=l181 lab=enb}
C {lab_pin.sym} 2120 670 0 1 {name=l182 lab=xn}
C {lab_pin.sym} 2120 730 0 1 {name=l183 lab=vssa}
C {lab_pin.sym} 2120 700 0 1 {name=l184 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MCL10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l185 lab=enb}
C {lab_pin.sym} 2320 670 0 1 {name=l186 lab=yp}
C {lab_pin.sym} 2320 730 0 1 {name=l187 lab=vssa}
C {lab_pin.sym} 2320 700 0 1 {name=l188 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=MCL11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 700 0 0 {name=l189 lab=enb}
C {lab_pin.sym} 2520 670 0 1 {name=l190 lab=yn}
C {lab_pin.sym} 2520 730 0 1 {name=l191 lab=vssa}
C {lab_pin.sym} 2520 700 0 1 {name=l192 lab=vssa}
T {common-mode sinks (cmfb output cmc, active high): MX W=0.5 L=1 lvt, drain on the mirror output under the cascode MNK (no extra output capacitance, A0 kept); ~0.38 uA each at rest, up to several uA in a recovery; small gate, so the cmc node stays fast (cmfb loop PM)} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MXP W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l193 lab=cmc}
C {lab_pin.sym} 220 470 0 1 {name=l194 lab=yp}
C {lab_pin.sym} 220 530 0 1 {name=l195 lab=vssa}
C {lab_pin.sym} 220 500 0 1 {name=l196 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MXN W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l197 lab=cmc}
C {lab_pin.sym} 620 470 0 1 {name=l198 lab=yn}
C {lab_pin.sym} 620 530 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 620 500 0 1 {name=l200 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNDP0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1001 lab=dp}
C {lab_pin.sym} 20 70 0 1 {name=l1002 lab=xp}
C {lab_pin.sym} 20 130 0 1 {name=l1003 lab=rdp}
C {lab_pin.sym} 20 100 0 1 {name=l1004 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MNDP1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l1005 lab=dp}
C {lab_pin.sym} 120 70 0 1 {name=l1006 lab=xp}
C {lab_pin.sym} 120 130 0 1 {name=l1007 lab=rdp}
C {lab_pin.sym} 120 100 0 1 {name=l1008 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MNOP0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1009 lab=dp}
C {lab_pin.sym} 220 70 0 1 {name=l1010 lab=yp}
C {lab_pin.sym} 220 130 0 1 {name=l1011 lab=rop}
C {lab_pin.sym} 220 100 0 1 {name=l1012 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNOP1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1013 lab=dp}
C {lab_pin.sym} 320 70 0 1 {name=l1014 lab=yp}
C {lab_pin.sym} 320 130 0 1 {name=l1015 lab=rop}
C {lab_pin.sym} 320 100 0 1 {name=l1016 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNDN0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l1017 lab=dn}
C {lab_pin.sym} 420 70 0 1 {name=l1018 lab=xn}
C {lab_pin.sym} 420 130 0 1 {name=l1019 lab=rdn}
C {lab_pin.sym} 420 100 0 1 {name=l1020 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MNDN1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l1021 lab=dn}
C {lab_pin.sym} 520 70 0 1 {name=l1022 lab=xn}
C {lab_pin.sym} 520 130 0 1 {name=l1023 lab=rdn}
C {lab_pin.sym} 520 100 0 1 {name=l1024 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MNON0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l1025 lab=dn}
C {lab_pin.sym} 620 70 0 1 {name=l1026 lab=yn}
C {lab_pin.sym} 620 130 0 1 {name=l1027 lab=ron}
C {lab_pin.sym} 620 100 0 1 {name=l1028 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MNON1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l1029 lab=dn}
C {lab_pin.sym} 720 70 0 1 {name=l1030 lab=yn}
C {lab_pin.sym} 720 130 0 1 {name=l1031 lab=ron}
C {lab_pin.sym} 720 100 0 1 {name=l1032 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RDP0 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l1033 lab=rdp}
C {lab_pin.sym} 0 330 0 1 {name=l1034 lab=rdpm}
C {lab_pin.sym} -20 300 0 0 {name=l1035 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RDP1 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 1 {name=l1036 lab=rdpm}
C {lab_pin.sym} 100 330 0 1 {name=l1037 lab=vssa}
C {lab_pin.sym} 80 300 0 0 {name=l1038 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=ROP0 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l1039 lab=rop}
C {lab_pin.sym} 200 330 0 1 {name=l1040 lab=ropm}
C {lab_pin.sym} 180 300 0 0 {name=l1041 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=ROP1 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l1042 lab=ropm}
C {lab_pin.sym} 300 330 0 1 {name=l1043 lab=vssa}
C {lab_pin.sym} 280 300 0 0 {name=l1044 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RDN0 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l1045 lab=rdn}
C {lab_pin.sym} 400 330 0 1 {name=l1046 lab=rdnm}
C {lab_pin.sym} 380 300 0 0 {name=l1047 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RDN1 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=l1048 lab=rdnm}
C {lab_pin.sym} 500 330 0 1 {name=l1049 lab=vssa}
C {lab_pin.sym} 480 300 0 0 {name=l1050 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RON0 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l1051 lab=ron}
C {lab_pin.sym} 600 330 0 1 {name=l1052 lab=ronm}
C {lab_pin.sym} 580 300 0 0 {name=l1053 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=RON1 W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 1 {name=l1054 lab=ronm}
C {lab_pin.sym} 700 330 0 1 {name=l1055 lab=vssa}
C {lab_pin.sym} 680 300 0 0 {name=l1056 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 0 {name=MPH1P W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -600 0 0 {name=l1057 lab=bias}
C {lab_pin.sym} 1520 -630 0 1 {name=l1058 lab=vdda}
C {lab_pin.sym} 1520 -570 0 1 {name=l1059 lab=mfp}
C {lab_pin.sym} 1520 -600 0 1 {name=l1060 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MPH2P W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l1061 lab=bias}
C {lab_pin.sym} 1520 -430 0 1 {name=l1062 lab=mfp}
C {lab_pin.sym} 1520 -370 0 1 {name=l1063 lab=mqp}
C {lab_pin.sym} 1520 -400 0 1 {name=l1064 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MPH3P W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l1065 lab=bias}
C {lab_pin.sym} 1620 -630 0 1 {name=l1066 lab=mqp}
C {lab_pin.sym} 1620 -570 0 1 {name=l1067 lab=pp}
C {lab_pin.sym} 1620 -600 0 1 {name=l1068 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MCHQP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l1069 lab=en}
C {lab_pin.sym} 1920 70 0 1 {name=l1070 lab=vdda}
C {lab_pin.sym} 1920 130 0 1 {name=l1071 lab=mqp}
C {lab_pin.sym} 1920 100 0 1 {name=l1072 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=MPH1N W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -600 0 0 {name=l1073 lab=bias}
C {lab_pin.sym} 2120 -630 0 1 {name=l1074 lab=vdda}
C {lab_pin.sym} 2120 -570 0 1 {name=l1075 lab=mfn}
C {lab_pin.sym} 2120 -600 0 1 {name=l1076 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MPH2N W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l1077 lab=bias}
C {lab_pin.sym} 2120 -430 0 1 {name=l1078 lab=mfn}
C {lab_pin.sym} 2120 -370 0 1 {name=l1079 lab=mqn}
C {lab_pin.sym} 2120 -400 0 1 {name=l1080 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=MPH3N W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -600 0 0 {name=l1081 lab=bias}
C {lab_pin.sym} 2220 -630 0 1 {name=l1082 lab=mqn}
C {lab_pin.sym} 2220 -570 0 1 {name=l1083 lab=pn}
C {lab_pin.sym} 2220 -600 0 1 {name=l1084 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MCHQN W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l1085 lab=en}
C {lab_pin.sym} 2320 70 0 1 {name=l1086 lab=vdda}
C {lab_pin.sym} 2320 130 0 1 {name=l1087 lab=mqn}
C {lab_pin.sym} 2320 100 0 1 {name=l1088 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MFLP W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l1089 lab=en}
C {lab_pin.sym} 1520 270 0 1 {name=l1090 lab=vdda}
C {lab_pin.sym} 1520 330 0 1 {name=l1091 lab=pp}
C {lab_pin.sym} 1520 300 0 1 {name=l1092 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MFLN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 300 0 0 {name=l1093 lab=en}
C {lab_pin.sym} 1720 270 0 1 {name=l1094 lab=vdda}
C {lab_pin.sym} 1720 330 0 1 {name=l1095 lab=pn}
C {lab_pin.sym} 1720 300 0 1 {name=l1096 lab=vssa}
