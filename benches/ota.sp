ISELP ota: Gm per pair, A0, mirror pole, excess phase, DTMOS operating point, noise, current
* Block bench of one ota with its cmfb (the ota's real common-mode loop).
* Bias: a PMOS master of two tail units, diode-connected at `bias`, fed by a bench sink of
* 1.54 uA (mid code); 1.02 uA (code 0) and 2.30 uA (the DAC's top) for the Gm span. The IP's
* master is three tail units at I_dac = 2.52 uA (0.84 uA a tail); this bench keeps two units at
* 1.54 uA (0.77 uA a tail), so that its figures compare with the first cut's: at the IP's bias
* every current is 9% higher (Gm, fp and power with it).
* Inputs through 1 kohm a side: pair A driven differentially about vcm, pair B held at vcm.
* XDUT: outputs shorted to each other by a 0 V probe (Vsh), so that the differential output
*   voltage is held at zero while the common mode stays with the cmfb (an integrating loop, which
*   a probe to vcm would leave open), on 100 fF a side: the probe's current is the differential
*   short-circuit output current (i_p - i_n)/2; it gives Gm, its phase the excess phase and the
*   mirror pole fp (-45 deg), the output admittance A0 (the probe driven with 1 V AC), and its
*   noise the output noise.
* XCM: a second copy whose outputs are forced only differentially (+-150 mV a side) while their
*   common mode floats on 2 x 150 fF and is held by the cmfb: the output common-mode error.
* XDUT2: a second copy of the ota and its cmfb on the same `bias` master and the same inputs,
*   outputs held at vcm by its own probes: gm_ratio_pct = 100*(Gm2/Gm1 - 1) of pair A, the
*   mismatch between two copies (the replica against the filter, design review DR-5); the bias
*   master is common, as in the IP, so it cancels.
* Figures: gm_ratio_pct gm_a_us gm_b_us pair_match_pct gm_a_c0_us gm_a_c63_us a0_db fp_mhz xphase_deg; per pair device
*   (a1 a2 b1 b2) vsg_<d>_v id_<d>_na gmid_<d> (1/V, gate and well together) isw_<d>_na
*   isw_<d>_pct; the mirror's nodes vdp_v (diode gate), vyp_v (output mirror's drain, under
*   its cascode), vpp_v (output source node), vpair_sd_v (pair A's source-drain), ifl_na (the
*   start-up level clamp's leak into pp), imxp_na imxn_na (the common-mode sinks); in_out_pa
*   (pA/rtHz, differential output current) and vn_in_nv (nV/rtHz) at 100 kHz with npct_<group>
*   (share of the output noise power); iq_ua (ota), iq_cmfb_ua; cm0_err_mv and cm_err_mv (no
*   swing, and worst over +-150 mV a side, from a slow transient).

Vdd vdd 0 {vdd}
Vota vdda 0 {vdd}
Vcmf vddc 0 {vdd}
Vaux vddx 0 {vdd}
Vcm vcm 0 {vcm}
* en: high for the operating point and the small-signal runs; a real edge (2 ns) at 0.5 us in the transient
Ven en 0 dc {vdd} pwl(0 0 0.5u 0 0.502u {vdd})

* bias master: two tail units, diode-connected
Ib bias 0 1.54u
XMB0 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs: pair A from a differential source, pair B at vcm; 1 kohm a side
Vda vda 0 dc 0 ac 1
Vdb vdb 0 dc 0 ac 0
Eap sap vcm vda 0 0.5
Ean san vcm vda 0 -0.5
Ebp sbp vcm vdb 0 0.5
Ebn sbn vcm vdb 0 -0.5
Rap sap ina_p 1k
Ran san ina_n 1k
Rbp sbp inb_p 1k
Rbn sbn inb_n 1k

XDUT ina_p ina_n inb_p inb_n out_p out_n cmc bias en vdda 0 ota
XCF out_p out_n vcm cmc bias en vddc 0 cmfb
* second copy (own supply, so that iq_ua and iq_cmfb_ua stay those of one copy)
XDUT2 ina_p ina_n inb_p inb_n o2_p o2_n cmc2 bias en vddx 0 ota
XCF2 o2_p o2_n vcm cmc2 bias en vddx 0 cmfb
Vsh2 o2_p o2_n dc 0 ac 0
Hsh2 np2 0 Vsh2 1
Cop2 o2_p 0 100f
Con2 o2_n 0 100f
* output probe: 0 V from out_p to out_n; the differential output current (i_p - i_n)/2 appears
* as v(np) in V/A; the common mode rests on 100 fF a side, held by the cmfb
Vsh out_p out_n dc 0 ac 0
Hsh np 0 Vsh 1
Cop out_p 0 100f
Con out_n 0 100f

* common-mode copy: out = cmn +- vdm/2; the ota's output currents charge cmn (150 fF a side)
XCM vcm vcm vcm vcm xo_p xo_n xcmc bias en vddx 0 ota
XCMF xo_p xo_n vcm xcmc bias en vddx 0 cmfb
* differential forcing: 0 until 12 us, then +-150 mV a side in slow ramps (the CM loop settles in ~1 us)
Vdm vdm 0 dc 0 pwl(0 0 12u 0 20u 0.3 22u 0.3 34u -0.3 36u -0.3 40u 0)
Exp xo_p cmn vdm 0 0.5
Exn xo_n cmn vdm 0 -0.5
Fxp 0 cmn Exp 1
Fxn 0 cmn Exn 1
Ccm cmn 0 300f

.control
set num_threads=1
* --- transient from power-down through en: idle currents once settled (7-10 us), then the output
*     common mode of the copy XCM at rest (10-12 us) and under +-150 mV a side (12-40 us)
tran 10n 40u
meas tran iota avg i(Vota) from=7u to=10u
meas tran icmf avg i(Vcmf) from=7u to=10u
let iq_ua = -iota*1e6
let iq_cmfb_ua = -icmf*1e6
let cme = abs(v(cmn) - v(vcm))
meas tran cm0 max cme from=10u to=12u
meas tran cmmax max cme from=12u to=40u
let cm0_err_mv = cm0*1e3
let cm_err_mv = cmmax*1e3
print iq_ua iq_cmfb_ua cm0_err_mv cm_err_mv

* --- operating point of the four pair devices (DTMOS: gate and well on the input) and the mirror
op
let vsg_a1_v = v(xdut.sa) - v(ina_p)
let vsg_a2_v = v(xdut.sa) - v(ina_n)
let vsg_b1_v = v(xdut.sb) - v(inb_p)
let vsg_b2_v = v(xdut.sb) - v(inb_n)
let id_a1 = abs(@m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[id])
let id_a2 = abs(@m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[id])
let id_b1 = abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[id])
let id_b2 = abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[id])
let id_a1_na = id_a1*1e9
let id_a2_na = id_a2*1e9
let id_b1_na = id_b1*1e9
let id_b2_na = id_b2*1e9
let gmid_a1 = (@m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[gmbs])/id_a1
let gmid_a2 = (@m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[gmbs])/id_a2
let gmid_b1 = (@m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[gmbs])/id_b1
let gmid_b2 = (@m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[gmbs])/id_b2
* source-to-well junction (forward biased by VSG in a DTMOS device)
let isw_a1_na = abs(@m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e9
let isw_a2_na = abs(@m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e9
let isw_b1_na = abs(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e9
let isw_b2_na = abs(@m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e9
let isw_a1_pct = isw_a1_na/id_a1_na*100
let isw_a2_pct = isw_a2_na/id_a2_na*100
let isw_b1_pct = isw_b1_na/id_b1_na*100
let isw_b2_pct = isw_b2_na/id_b2_na*100
let vdp_v = v(xdut.dp)
let vyp_v = v(xdut.yp)
let vpp_v = v(xdut.pp)
let vpair_sd_v = v(xdut.sa) - v(xdut.dp)
let vcmc_v = v(cmc)
* start-up level clamp (nfet follower, gate en) on pp: must be off once running
let ifl_na = abs(@m.xdut.xmflp.msky130_fd_pr__nfet_01v8[id])*1e9
* the common-mode sinks' currents (the output sources' surplus over the mirrors)
let imxp_na = abs(@m.xdut.xmxp.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
let imxn_na = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
print vsg_a1_v vsg_a2_v vsg_b1_v vsg_b2_v id_a1_na id_a2_na id_b1_na id_b2_na
print gmid_a1 gmid_a2 gmid_b1 gmid_b2 isw_a1_na isw_a2_na isw_b1_na isw_b2_na
print isw_a1_pct isw_a2_pct isw_b1_pct isw_b2_pct vdp_v vyp_v vpp_v vpair_sd_v vcmc_v ifl_na imxp_na imxn_na

* --- Gm of pair A, its excess phase and the mirror pole
ac dec 40 100 1g
let ida = v(np)
let gma = mag(ida)
let pha = 180/pi*cph(ida)
meas ac gma0 find gma at=1k
meas ac pha1m find pha at=1meg
meas ac fp45 when pha=-45 fall=1
let gma2 = mag(v(np2))
meas ac gma20 find gma2 at=1k
let gm_a_us = gma0*1e6
set gm_a_s = "$&gm_a_us"
set gma0s = "$&gma0"
let xphase_deg = -pha1m
let fp_mhz = fp45/1e6
let gm_ratio_pct = 100*(gma20/gma0 - 1)
print gm_a_us xphase_deg fp_mhz gm_ratio_pct
* --- Gm of pair B
alter @Vda[acmag]=0
alter @Vdb[acmag]=1
ac dec 10 100 10k
let gmb = mag(v(np))
meas ac gmb0 find gmb at=1k
let gm_b_us = gmb0*1e6
* pair B (the damping pair in OTA2) against pair A: all four pairs are equal, Q comes from C1:C2
let pair_match_pct = 100*(gm_b_us/$gm_a_s - 1)
print gm_b_us pair_match_pct
* --- A0: the output admittance, outputs driven 1 V (AC) apart with the inputs at rest
alter @Vdb[acmag]=0
alter @Vsh[acmag]=1
ac dec 10 100 10k
let yo = mag(v(np))
meas ac yout find yo at=1k
let a0_db = 20*log10($gma0s/yout)
print a0_db
alter @Vsh[acmag]=0
alter @Vda[acmag]=1

* --- noise at 100 kHz: differential output current, input-referred, and shares by group
noise v(np) Vda lin 1 100k 100k 1
* per-generator entries are amplitude densities; shares are of the output noise power
let nout = onoise_spectrum^2
let in_out_pa = onoise_spectrum*1e12
let vn_in_nv = inoise_spectrum*1e9
print in_out_pa vn_in_nv
let n_pair_a = "onoise.m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xma2.msky130_fd_pr__pfet_01v8_lvt"^2
let n_pair_b = "onoise.m.xdut.xmb1.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xmb2.msky130_fd_pr__pfet_01v8_lvt"^2
let n_tails = "onoise.m.xdut.xmta1.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xmta2.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xmtb1.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xmtb2.msky130_fd_pr__pfet_01v8_lvt"^2
let n_mirror = 0
foreach d xmndp0 xmndp1 xmndn0 xmndn1 xmnop0 xmnop1 xmnon0 xmnon1
  let n_mirror = n_mirror + "onoise.m.xdut.{$d}.msky130_fd_pr__nfet_01v8_lvt"^2
end
let n_mirror_casc = "onoise.m.xdut.xmnkp.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise.m.xdut.xmnkn.msky130_fd_pr__nfet_01v8_lvt"^2
let n_mirror_res = 0
foreach r xrdp0 xrdp1 xrdn0 xrdn1 xrop0 xrop1 xron0 xron1
  let n_mirror_res = n_mirror_res + "onoise_r.xdut.{$r}.rbody"^2 + "onoise_r.xdut.{$r}.rhead"^2
end
let n_psrc = 0
foreach d xmpf0p xmpf1p xmph1p xmph2p xmph3p xmpf0n xmpf1n xmph1n xmph2n xmph3n
  let n_psrc = n_psrc + "onoise.m.xdut.{$d}.msky130_fd_pr__pfet_01v8_lvt"^2
end
let n_cmsink = "onoise.m.xdut.xmxp.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise.m.xdut.xmxn.msky130_fd_pr__nfet_01v8_lvt"^2
let n_pcasc = "onoise.m.xdut.xmpkp.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise.m.xdut.xmpkn.msky130_fd_pr__pfet_01v8_lvt"^2
let n_rsrc = onoise_rap^2 + onoise_ran^2
let npct_pair_a = 100*n_pair_a/nout
let npct_pair_b = 100*n_pair_b/nout
let npct_tails = 100*n_tails/nout
let npct_mirror = 100*n_mirror/nout
let npct_mirror_casc = 100*n_mirror_casc/nout
let npct_mirror_res = 100*n_mirror_res/nout
let npct_psrc = 100*n_psrc/nout
let npct_cmsink = 100*n_cmsink/nout
let npct_pcasc = 100*n_pcasc/nout
let npct_rsource = 100*n_rsrc/nout
let npct_rest = 100 - npct_pair_a - npct_pair_b - npct_tails - npct_mirror - npct_mirror_casc - npct_mirror_res - npct_psrc - npct_cmsink - npct_pcasc - npct_rsource
print npct_pair_a npct_pair_b npct_tails npct_mirror npct_mirror_casc npct_mirror_res npct_psrc npct_cmsink npct_pcasc npct_rsource npct_rest

* --- Gm span: code 0 and the top code of the DAC
alter Ib dc=1.02u
ac dec 10 100 10k
let gc0 = mag(v(np))
meas ac gmc0 find gc0 at=1k
let gm_a_c0_us = gmc0*1e6
print gm_a_c0_us
alter Ib dc=2.30u
ac dec 10 100 10k
let gc63 = mag(v(np))
meas ac gmc63 find gc63 at=1k
let gm_a_c63_us = gmc63*1e6
print gm_a_c63_us
alter Ib dc=1.54u

.endc
.end
