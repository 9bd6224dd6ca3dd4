* ISELP bench fixture: supplies, references, the MCU's pins and the PGA load around one iselp.
*
* Included by the whole-circuit benches, which add their own input sources (srcp, srcn) and
* set the times below. Digital pins are driven by kit buffers with 1 ns source edges, the 16 MHz
* clock through a kit inverter, all on the MCU's own supply vdrv (so that they do not count in
* the IP's power); the inputs reach the IP through 1 kohm per side; each output carries the
* PGA's 100 fF.
* en rises at t_en, falls at t_pd and rises again at t_wake (by default after the run). rst_dc
* and en_dc are the two pins' levels at an operating point (a later run's .op, .ac, .noise) and
* their waveforms' first values: where Newton fails, ngspice's fallback steps a transient from them.
.param t_rst=0.5u t_en=1u t_pd=1 t_wake=2 tclk=62.5n rst_dc=0 en_dc=0

vdda  vdda 0 {vdd}
vccd  vccd 0 {vccd}
vdrv  vdrv 0 {vccd}
* input common mode and reference from the MCU's reference buffer
vvcm  vcm_s 0 {vcm}
rvcm  vcm_s vcm 1k
vvref vref_s 0 {2*vcm}
rvref vref_s vref 100

* clock: 16 MHz, inverted by a kit inverter on its way to the pin
vclk  clk_s 0 pulse(0 {vccd} 0 1n 1n {tclk/2-1n} {tclk})
xdclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
vrst  rst_s 0 dc {rst_dc} pwl(0 {rst_dc} {t_rst} {rst_dc} {t_rst+1n} {vccd})
xdrst rst_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
ven   en_s 0 dc {en_dc} pwl(0 {en_dc} {t_en} {en_dc} {t_en+1n} {vccd} {t_pd} {vccd} {t_pd+1n} 0 {t_wake} 0 {t_wake+1n} {vccd})
xden  en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vcal  cal_s 0 dc 0
xdcal cal_s 0 0 vdrv vdrv cal sky130_fd_sc_hd__buf_2

* inputs through the source's 1 kohm per side
rinp  srcp vinp 1k
rinn  srcn vinn 1k

x1 vinp vinn voutp voutn vcm vref clk rst_n en cal locked range_err code5 code4 code3 code2 code1 code0 vdda 0 vccd iselp

* the PGA's input load
cpgap voutp 0 100f
cpgan voutn 0 100f
* the MCU's pins: a gate input each
clck  locked 0 2f
cerr  range_err 0 2f
cc5   code5 0 2f
cc4   code4 0 2f
cc3   code3 0 2f
cc2   code2 0 2f
cc1   code1 0 2f
cc0   code0 0 2f
