* iselp_bias: the bias chain (hand-written). bias (PTAT core) -> idac, which sinks Iu*(24 + code) from `bias`, plus
* bias's CTAT offset ioff on the same node; `bias` is the gate and drain of the PMOS master of THREE tail units, and
* every tail in the core and the replica is a tail unit on `bias`, so it carries (ioff + Iu*(24 + code)) / 3.
* Why three: the idac's units must be in strong inversion (gm/Id <= 10 at ss, -40 C) with the common gate
* under 5 pF, which needs about 22 nA a unit at ss, -40 C; with the tails' current fixed by the filter, the
* DAC's current is 1.5 x the tails' pair current. The DAC's span (N0 = 24, a master of 9 units) gives 31 nA a
* unit at ss, -40 C and 43 nA at tt.
* Why ioff: the core's PTAT/R current rises 44 % from -40 to 85 C where the filter's need rises 30 %; a CTAT share of
* the DAC's current (VGS/R2, 0.25 uA at tt) flattens it, so that the need over the whole range plus 3 sigma of bias
* mismatch fits the DAC (range budget, docs/blocks.md).
* Wake: while `boost` is high the idac's master is buffered (a follower drives its common gate, bias's pull-up feeds it);
* the logic's boost must last 2 us (the core's own settling sets that length).
* To rescale every tail current by one number, change the bias core's resistor unit count (Iu ~ 1/R).
.subckt iselp_bias en boost b5 b4 b3 b2 b1 b0 bias vdda vssa
xbias  en boost iref cg bias vdda vssa bias
xidac  b5 b4 b3 b2 b1 b0 iref cg bias en boost vdda vssa idac
* master: 3 tail units (pfet_01v8_lvt W=2 L=8, strong inversion), diode-connected
xmm1   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm3   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: bias to vdda, every tail off (standard Vt, L = 0.35: at L = 0.15 it would leak
* about 50 nA/um into `bias` at ff 85 C while enabled)
xmpd   bias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire loads: `bias` runs to every tail of the core and the replica (about 300 um); iref and cg are local
* to the bias/idac pair (about 50 um each)
cwb    bias vssa 30f
cwi    iref vssa 5f
cwg    cg vssa 5f
.ends iselp_bias
