v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ina_p dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ina_n dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inb_p dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inb_n dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=out_p dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=out_n dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=cmc dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=bias dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=en dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} 60 -170 0 0 0.2 0.2 {}
T {ina_p} -95 -106 0 0 0.2 0.2 {}
T {ina_n} -95 -86 0 0 0.2 0.2 {}
T {inb_p} -95 -46 0 0 0.2 0.2 {}
T {inb_n} -95 -26 0 0 0.2 0.2 {}
T {out_p} 95 -66 0 1 0.2 0.2 {}
T {out_n} 95 -46 0 1 0.2 0.2 {}
T {cmc} -95 14 0 0 0.2 0.2 {}
T {bias} -95 54 0 0 0.2 0.2 {}
T {en} -95 94 0 0 0.2 0.2 {}
T {vdda} 5 -136 0 0 0.2 0.2 {}
T {vssa} 5 120 0 0 0.2 0.2 {}
T {DTMOS symmetrical OTA} -80 110 0 0 0.2 0.2 {}
