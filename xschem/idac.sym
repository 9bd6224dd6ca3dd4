v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
T {b5} -55 -88 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {b4} -55 -68 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {b3} -55 -48 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {b2} -55 -28 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {b1} -55 -8 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {b0} -55 12 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {iref} 25 -88 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {cg} 25 -68 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {ibias} 25 -48 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {en} -55 32 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {boost} -55 52 0 0 0.15 0.15 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=b5 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=b4 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b3 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b0 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=iref dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=cg dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ibias dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=boost dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
T {@name} 65 -115 0 0 0.2 0.2 {}
T {idac} -20 -10 0 0 0.25 0.25 {}
T {vdda} 5 -98 0 0 0.15 0.15 {}
T {vssa} 5 88 0 0 0.15 0.15 {}
