* a typed netlist for tests/test_model.py: the node pair a/b has three MIM units (5 x 5) between
* its nodes, 10 fF of wiring between them and 40 fF from each to vssa, so that with a unit of
* 50 fF: C_diff = 3 * 50 + 10 + (40 + 40) / 4 = 180 fF. One MIM unit of another size lies on the
* pair q/vssa elsewhere, and one MIM with both plates on a.
.subckt other a b
C1 a b 1p
.ends other
.subckt core a b vssa q
X1 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 a b sky130_fd_pr__cap_mim_m3_1
+ l=5 w=5
X4 q vssa sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X5 a a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
M1 a b vssa vssa nfet w=1 l=1
Cw0 a b 10f
Cw1 a vssa 4e-14
Cw2 vssa b 40f
Cw3 q vssa 1p
.ends core
