ISELP stability: Tian-probe loop gain of each CMFB loop, the core's and the replica's, at both ends of the DAC
* Each loop is opened at its cmc net. Following meas/loopgain.py, the probe voltage source runs
* from x = cmcN_o (the CMFB's output, driven by the loop) to y = cmcN_i (the OTA's input, which
* feeds the loop), and the probe current is injected into x. Run 1 (voltage injection) writes
* v(x), run 2 (current injection) writes i(probe); meas.bench_post stab turns each pair into
* T = (B - C)/(1 - B + C) and prints pm_<loop>_deg, ugf_<loop>_mhz and the worst, cmfb_pm_deg.
* The probe is 0 V at DC, so the operating point is the closed loop's.
* Loops, each at code 0 and code 63 (suffix _c0, _c63) from the bias chain: cmfb1 (CMFB1 on v1)
* and cmfb2 (CMFB2 on vout) of iselp_core_loops, and the replica's (iselp_replica_loop) in each
* state of a trial: integrating at the ramp's start, the plates Vth apart and the ota's inputs on
* the Vs taps (rep_start); integrating at the ramp's end, the plates together (rep_int); precharge
* and hold, the ota's outputs shorted and parted from C_R (rep_hold, run in the precharge). In
* sweeps of nine codes at the three corners every margin was lowest at code 0 or code 63 (at
* ss_cold the ramp's start at code 48 found no operating point), so the two ends bound every trial.
.include spice/iselp_bias.spice
.include spice/iselp_core.spice
.include spice/iselp_replica.spice

vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* en high and boost low from kit buffers; the code bits from kit buffers, set per code below
ven  en_s 0 {vdd}
xden en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xdbst 0 0 0 vdrv vdrv boost sky130_fd_sc_hd__buf_2
vb5  b5_s 0 0
vb4  b4_s 0 0
vb3  b3_s 0 0
vb2  b2_s 0 0
vb1  b1_s 0 0
vb0  b0_s 0 0
xdb5 b5_s 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_1
xdb4 b4_s 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_1
xdb3 b3_s 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_1
xdb2 b2_s 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_1
xdb1 b1_s 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_1
xdb0 b0_s 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_1
xbch en boost b5 b4 b3 b2 b1 b0 bias vdda 0 iselp_bias

* references through their source impedances
vvcm  vcm_s 0 {vcm}
rvcm  vcm_s vcm 100
vvref vref_s 0 {2*vcm}
rvref vref_s vref 100

* the core: inputs at vcm through 1 kohm a side, the PGA's 100 fF a side on vout
rinp vcm vinp 1k
rinn vcm vinn 1k
xdut vinp vinn voutp voutn vcm bias en vdda 0 c1o c1i c2o c2i iselp_core_loops
clp  voutp 0 100f
cln  voutn 0 100f

* the replica, its ladder and comparator enabled as in a search (pol = 0, chop = 0: the ota's
* inputs on the Vs taps, -Vs)
xlad vref en 0 vs_p vs_n vth_p vth_n vdda 0 ladder
vrst rst 0 dc 0
vpre pre 0 dc 0
xrep vs_p vs_n vth_p vth_n vcm bias rst pre 0 en repp repn vdda 0 c3o c3i iselp_replica_loop
xcmp 0 0 en repp repn vcm cmpp cmpn vdda 0 comparator
* The plates' state: a floating DC-only hold (1 MH, open above a few Hz) across the plates, set
* to the ladder's Vth (the ramp's start) or to zero (its end). It takes the ramp's current
* (Gm_r * Vs), fixes the plates' difference and leaves their common mode to the loop.
lhold repp hx 1e6
vhold hx repn 0

* Tian probes: x = cNo, y = cNi
vp1 c1o c1i dc 0 ac 0
ip1 0 c1o dc 0 ac 0
vp2 c2o c2i dc 0 ac 0
ip2 0 c2o dc 0 ac 0
vp3 c3o c3i dc 0 ac 0
ip3 0 c3o dc 0 ac 0

.control
set num_threads=1
op
set vsup = "$&v(vdda)"
let vth_diff = v(vth_p) - v(vth_n)
set vth = "$&vth_diff"
foreach code 0 63
  * integrating, the plates together (the ramp's end); code 63 from the same state at code 0
  alter vrst dc = 0
  alter vpre dc = 0
  alter vhold dc = 0
  op
  if $code = 63
    foreach bit vb5 vb4 vb3 vb2 vb1 vb0
      alter $bit dc = $vsup
    end
    op
  end
  alter @vp1[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_cmfb1_c{$code}_run1.dat v(c1o)
  alter @vp1[acmag]=0
  alter @ip1[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_cmfb1_c{$code}_run2.dat i(vp1)
  alter @ip1[acmag]=0
  alter @vp2[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_cmfb2_c{$code}_run1.dat v(c2o)
  alter @vp2[acmag]=0
  alter @ip2[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_cmfb2_c{$code}_run2.dat i(vp2)
  alter @ip2[acmag]=0
  alter @vp3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_int_c{$code}_run1.dat v(c3o)
  alter @vp3[acmag]=0
  alter @ip3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_int_c{$code}_run2.dat i(vp3)
  alter @ip3[acmag]=0

  * integrating, the plates at the ramp's start, reached in four steps: one step of Vth from the
  * plates together can leave the operating point unsolved at -40 C
  foreach share 0.25 0.5 0.75 1
    let vstep = $share * $vth
    alter vhold dc = $&vstep
    op
  end
  alter @vp3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_start_c{$code}_run1.dat v(c3o)
  alter @vp3[acmag]=0
  alter @ip3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_start_c{$code}_run2.dat i(vp3)
  alter @ip3[acmag]=0

  * precharge, the plates on the Vth taps (the loop is the hold's: the outputs shorted, parted)
  alter vrst dc = $vsup
  alter vpre dc = $vsup
  op
  alter @vp3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_hold_c{$code}_run1.dat v(c3o)
  alter @vp3[acmag]=0
  alter @ip3[acmag]=1
  ac dec 40 1k 1g
  wrdata tian_rep_hold_c{$code}_run2.dat i(vp3)
  alter @ip3[acmag]=0
end
quit
.endc
.end
