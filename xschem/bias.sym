v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
T {en} -55 -48 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {boost} -55 -28 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {iref} 25 -48 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {cg} 25 -28 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {ioff} 25 -8 0 0 0.15 0.15 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=boost dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=iref dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=cg dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ioff dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {bias} -20 -10 0 0 0.25 0.25 {}
T {vdda} 5 -58 0 0 0.15 0.15 {}
T {vssa} 5 48 0 0 0.15 0.15 {}
