* iselp_bias: the bias chain (hand-written). bias (PTAT, 5 Ic into iref) -> idac, which sinks
* I_dac = Iu*(50 + code) from `bias`, the gate and drain of the PMOS master of THREE tail units; every
* tail in the core and the replica is a tail unit on `bias`, so it carries I_dac / 3.
* Why three: the idac's units must be in strong inversion (gm/Id <= 10 at ss, -40 C) with the common gate
* under 5 pF, which needs about 22 nA a unit at ss, -40 C (31 nA at tt); with the tails' current fixed
* by the filter, I_dac = 1.5 x the tails' pair current, and Iu = I_dac / (50 + code).
* To rescale every tail current by one number, change the bias core's resistor unit count (Iu ~ 1/R).
.subckt iselp_bias en boost b5 b4 b3 b2 b1 b0 bias vdda vssa
xbias  en boost iref vdda vssa bias
xidac  b5 b4 b3 b2 b1 b0 iref bias en vdda vssa idac
* master: 3 tail units (pfet_01v8_lvt W=2 L=8, strong inversion), diode-connected
xmm1   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm2   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm3   bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: bias to vdda, every tail off (standard Vt, L = 0.35: at L = 0.15 it would leak
* about 50 nA/um into `bias` at ff 85 C while enabled)
xmpd   bias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated wire load: `bias` runs to every tail of the core and the replica (about 300 um)
cwb    bias vssa 30f
.ends iselp_bias
