v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 -50 70 50 70 {}
L 4 -50 -70 -50 70 {}
L 4 50 -70 50 70 {}
L 4 -70 -50 -50 -50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 -70 50 -50 50 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -50 -55 -42 -50 {}
L 4 -42 -50 -50 -45 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=clk dir=in}
B 5 -72.5 -32.5 -67.5 -27.5 {name=az dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=en dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=inp dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=inn dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=vcm dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=outp dir=out}
B 5 67.5 7.5 72.5 12.5 {name=outn dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdda dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vssa dir=inout}
T {@name} 55 -85 0 0 0.2 0.2 {}
T {comparator} -30 -65 0 0 0.2 0.2 {}
T {clk} -40 -57 0 0 0.15 0.15 {}
T {az} -47 -37 0 0 0.15 0.15 {}
T {en} -47 -17 0 0 0.15 0.15 {}
T {inp} -47 3 0 0 0.15 0.15 {}
T {inn} -47 23 0 0 0.15 0.15 {}
T {vcm} -47 43 0 0 0.15 0.15 {}
T {outp} 20 -17 0 0 0.15 0.15 {}
T {outn} 20 3 0 0 0.15 0.15 {}
T {vdda} 3 -87 0 0 0.15 0.15 {}
T {vssa} 3 77 0 0 0.15 0.15 {}
