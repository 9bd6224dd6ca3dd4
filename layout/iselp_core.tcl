# ISELP filter core layout (iselp_core): OTA1, OTA2, CMFB1, CMFB2 and the cap_mim_m3_1 array.
# Magic batch script, run from build/layout (writeall puts the kit's generated device cells there):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/iselp_core.tcl
# writes iselp_core.mag and iselp_core.gds. Devices come from the kit's own generators
# (magic::gencell sky130::...); everything else is drawn here by hand, in um.
#
# Floorplan (y up):
#   OTA1 | OTA2          | CMFB1          each block: rows of devices, each row with a channel of
#   ---- m4 lanes -------|                m3 tracks below it; m2 spines on the block's left join a
#   C1/C2 MIM array      | CMFB2          net's tracks and take the ports to the lanes.
# Layers: m1 gate stubs and device wiring, m2 source/drain stubs and spines, m3 channel tracks,
# m4 lanes and MIM plates. Every device's gate and source/drain column has its own stub to its
# net's track in the channel under its row, so a change of a device is an edit of its table line.
#
# ---------------------------------------------------------------------------------------------
# Device table (from the schematics xschem/ota.sch, xschem/cmfb.sch). One line a device group:
#   inst model w(finger) l nf {S/D columns' nets, left to right} {fingers' gate nets} tie well
# A gencell of nf fingers is nf devices of W = w (Magic extracts a finger a device, LVS merges
# parallel ones), so a column that two fingers share is their common node. tie: "g" joins the
# n-well ring to the gates (DTMOS), a number joins the ring (well or substrate tap) to that
# column, "-" leaves it to the abutting rings. well: the n-well's net (pfets; abutting devices
# of one well share their rings) or "sub" (nfets, res). Models: pl pfet_01v8_lvt, p pfet_01v8,
# nl nfet_01v8_lvt, n nfet_01v8.
# A res line: inst res w l nx {strips' bottom nets} {strips' top nets}: a strip of nx, each of
# length l; ends on a net named _* are joined to the other such end (m1 between neighbours,
# else m2), which makes one resistor of strips in series (LVS merges them); a strip with both
# ends on one net is a dummy. A mim line: inst mim w l 1 {bottom plate} {top plate}.

set OTA_ROWS {
  { {TA  pl 2 8 2 {sa vdda sa} {bias bias}            1 vdda}
    {FP  pl 2 8 5 {pp vdda mfp mqp pp vdda} {bias bias bias bias bias} 1 vdda} }
  { {TB  pl 2 8 2 {sb vdda sb} {bias bias}            1 vdda}
    {FN  pl 2 8 5 {pn vdda mfn mqn pn vdda} {bias bias bias bias bias} 1 vdda} }
  { {DA  pl 5.5 0.55 2 {vdda vdda vdda} {vdda vdda}   g vdda}
    {A1a pl 5.5 0.55 2 {sa dp sa} {ina_p ina_p}       g ina_p}
    {A2a pl 5.5 0.55 2 {sa dn sa} {ina_n ina_n}       g ina_n}
    {B1a pl 5.5 0.55 2 {sb dp sb} {inb_p inb_p}       g inb_p}
    {B2a pl 5.5 0.55 2 {sb dn sb} {inb_n inb_n}       g inb_n}
    {B2b pl 5.5 0.55 2 {sb dn sb} {inb_n inb_n}       g inb_n}
    {B1b pl 5.5 0.55 2 {sb dp sb} {inb_p inb_p}       g inb_p}
    {A2b pl 5.5 0.55 2 {sa dn sa} {ina_n ina_n}       g ina_n}
    {A1b pl 5.5 0.55 2 {sa dp sa} {ina_p ina_p}       g ina_p}
    {DB  pl 5.5 0.55 2 {vdda vdda vdda} {vdda vdda}   g vdda}
    {KP  pl 4 0.5 4 {pp out_p pp out_p pp} {bias bias bias bias} 0 pp}
    {KN  pl 4 0.5 4 {pn out_n pn out_n pn} {bias bias bias bias} 0 pn} }
  { {JP  nl 3 1.5 1 {dp xp} {sa}                      - sub}
    {KKP nl 3 1.5 1 {out_p yp} {sb}                   - sub}
    {MX0 nl 0.5 0.5 1 {vssa vssa} {vssa}              0 sub}
    {DPa nl 0.5 0.5 1 {xp rdp} {dp}                   - sub}
    {OPa nl 0.5 0.5 1 {yp rop} {dp}                   - sub}
    {DNa nl 0.5 0.5 1 {xn rdn} {dn}                   - sub}
    {ONa nl 0.5 0.5 1 {yn ron} {dn}                   - sub}
    {ONb nl 0.5 0.5 1 {yn ron} {dn}                   - sub}
    {DNb nl 0.5 0.5 1 {xn rdn} {dn}                   - sub}
    {OPb nl 0.5 0.5 1 {yp rop} {dp}                   - sub}
    {DPb nl 0.5 0.5 1 {xp rdp} {dp}                   - sub}
    {MX1 nl 0.5 0.5 1 {vssa vssa} {vssa}              0 sub}
    {JN  nl 3 1.5 1 {dn xn} {sa}                      - sub}
    {KKN nl 3 1.5 1 {out_n yn} {sb}                   - sub}
    {L2  n 0.42 1 2 {dp vssa dn} {enb enb}            1 sub} }
  { {IN  n 0.42 0.5 1 {enb vssa} {en}                 1 sub}
    {L0  n 0.42 1 2 {out_p vssa out_n} {enb enb}      1 sub}
    {L4  n 0.42 1 2 {pp vssa pn} {enb enb}            1 sub}
    {L6  n 0.42 1 2 {sa vssa sb} {enb enb}            1 sub}
    {L8  n 0.42 1 2 {xp vssa xn} {enb enb}            1 sub}
    {L10 n 0.42 1 2 {yp vssa yn} {enb enb}            1 sub}
    {FL  n 0.42 1 2 {pp vdda pn} {en en}              - sub}
    {MX  nl 0.5 1 2 {yp vssa yn} {cmc cmc}            1 sub}
    {R   res 0.35 8 10 {vssa vssa vssa vssa vssa ron rdn rop rdp vssa}
                       {vssa _dp _op _dn _on _on _dn _op _dp vssa}}
    {IP  p 0.42 0.5 1 {enb vdda} {en}                 1 vdda}
    {CH  p 0.42 1 2 {mfp vdda mfn} {en en}            1 vdda}
    {CQ  p 0.42 1 2 {mqp vdda mqn} {en en}            1 vdda} }
}
# OTA: rows 0 and 1, the tail units (W 2 L 8 each): row 0 pair A's tail MTA1/2 and the output
#   sources of out_p as one 5-finger stack MPF0P | MPH1P - MPH2P - MPH3P (a third of a unit) |
#   MPF1P, row 1 pair B's tail MTB1/2 and the same stack of out_n (7 fingers a row);
# row 2, the DTMOS pairs A (MA1, MA2) and B (MB1, MB2), W 22 nf 4 each as two halves of nf 2
#   in their own wells, common centroid D A1 A2 B1 B2 B2 B1 A2 A1 D (vdda dummies), and the
#   output cascodes MPKP, MPKN (W 16 as 4 fingers of 4, each in its own well on its source);
# row 3, right under the pairs (short mirror input nodes dp, dn): the nfet cascodes MNJ*/MNK*,
#   the degenerated mirrors MND*/MNO* in common centroid (W 1 as two halves of 0.5, dummies at
#   both ends) and the clamps MCL2/MCL3 of dp, dn;
# row 4, the other power-down clamps MCL* (pairs on a shared vssa column), MIN, the
#   cmfb-driven sinks MXP/MXN, the mirrors' res_high_po (two strips of L 8 in series each,
#   interdigitated in the mirrors' order, dummy strips at both ends), the enable inverter's
#   pfet MIP and the pull-ups MCHP/MCHN, MCHQP/MCHQN; the start-up level clamps MFLP/MFLN
#   (nfet followers from vdda, gate en) beside the clamps.

set CMFB_ROWS {
  { {CZ  mim 24 24 1 {vssa} {cz}                      - cap}
    {CK  mim 9.375 24 1 {en} {cz}                     - cap} }
  { {S1  pl 2 4 2 {dmp s1 cmc} {out_p vcm}            1 s1}
    {S2  pl 2 4 2 {dmp s2 cmc} {out_n vcm}            1 s2}
    {IP  p 0.42 0.5 1 {enb vdda} {en}                 1 vdda}
    {CH  p 0.42 1 2 {m1 vdda m2} {en en}              1 vdda} }
  { {T1  pl 2 8 2 {vdda m1 s1} {bias bias}            0 vdda}
    {T2  pl 2 8 2 {vdda m2 s2} {bias bias}            0 vdda} }
  { {ND  n 3 3 2 {dmp vssa cmc} {dmp dmp}             1 sub}
    {IN  n 0.42 0.5 1 {enb vssa} {en}                 1 sub}
    {L0  n 0.42 1 2 {s1 vssa s2} {enb enb}            1 sub}
    {L2  n 0.42 1 2 {dmp vssa cmc} {enb enb}          1 sub}
    {RZ  res 0.35 9 16 {cz _1 _1 _2 _2 _3 _3 _4 _4 _5 _5 _6 _6 _7 _7 cmc}
                       {_a _a _b _b _c _c _d _d _e _e _f _f _g _g _h _h} } }
}
# CMFB: row 0, the loop's zero and start-charge capacitors CZ (24 x 24, to vssa) and CK
#   (9.375 x 24, the row's height, as in the schematic; LVS compares
#   a MIM's area); row 1, the sense pairs MC1A/MC1B and MC2A/MC2B (W 2 L 4, a pair on its
#   shared source, in its own well on that source), MIP and the pull-ups MCH1/MCH2; row 2, the
#   cascoded tails MT1A - MT1B, MT2A - MT2B; row 3, the mirror MND - MNM (W 3 L 3), MIN, the
#   clamps MCL0..3 and RZ (sixteen strips of L 9 in series, as in the schematic).

# Block ports: the block's net -> the core's net (iselp_core.spice: XOTA1, XOTA2, XCMFB1/2).
set OTA1_PORTS {ina_p vinp ina_n vinn inb_p voutn inb_n voutp out_p v1p out_n v1n cmc cmc1 bias bias en en vdda vdda vssa vssa}
set OTA2_PORTS {ina_p v1p ina_n v1n inb_p voutn inb_n voutp out_p voutp out_n voutn cmc cmc2 bias bias en en vdda vdda vssa vssa}
set CMFB1_PORTS {out_p v1p out_n v1n vcm vcm cmc cmc1 bias bias en en vdda vdda vssa vssa}
set CMFB2_PORTS {out_p voutp out_n voutn vcm vcm cmc cmc2 bias bias en en vdda vdda vssa vssa}

# The core's lanes (m4, bottom to top) between the MIM array and the blocks; ports labelled on
# their left ends. vout's wiring is the part of C2 that does not follow the MIM over the cap
# corners (it widens Q's spread), so voutp and voutn lie 1.4 apart (empty lanes _s*) with vssa
# between them; v1p and v1n lie side by side (their coupling adds to C1, which narrows it). CMFB1's and CMFB2's spines share columns, so
# each of CMFB2's nets (voutp, voutn, cmc2) lies two lanes or more under CMFB1's.
set LANES {voutp _s1 vssa _s2 voutn _s3 vdda vcm v1p v1n en cmc2 bias cmc1 vinp vinn}
set PORTS {vinp vinn voutp voutn vcm bias en vdda vssa}

# MIM array (spice/iselp_core.spice): C1 = 26 units (v1p/v1n, halves antiparallel), C2 = 10
# units (voutp/voutn), unit 5.245 x 5.245 um, in a 4 x 9 grid inside a dummy ring: C2 one block
# at the top centre, C1 around it (counts and unit set on the extracted core's Q and fc).
set UNIT 5.245
set N1 26
set N2 10
set MR 4
set MC 9

# ---------------------------------------------------------------------------------------------
# Drawing helpers (um). Track pitch 0.65 (m3 0.35 wide), spine pitch 0.7 (m2 0.3 wide), lane
# pitch 0.7 (m4 0.4 wide).
set TP 0.65
set LP 0.7
set SP 0.7
array set MODEL {pl sky130_fd_pr__pfet_01v8_lvt p sky130_fd_pr__pfet_01v8
                 nl sky130_fd_pr__nfet_01v8_lvt n sky130_fd_pr__nfet_01v8}
set ox 0.0
set oy 0.0

proc g {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc r {layer x1 y1 x2 y2} {
  global ox oy
  box values [g [expr {$x1+$ox}]]um [g [expr {$y1+$oy}]]um [g [expr {$x2+$ox}]]um [g [expr {$y2+$oy}]]um
  paint $layer
}
# vias with their metals' enclosures (the directional ones along y)
proc v1 {x y} { r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
                r metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
                r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc v2 {x y} { r metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
                r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
                r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc v3 {x y} { r metal3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
                r metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
                r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
proc place {x y} { global ox oy; box values [g [expr {$x+$ox}]]um [g [expr {$y+$oy}]]um [g [expr {$x+$ox}]]um [g [expr {$y+$oy}]]um }

# Half sizes of a device's ring (its abutment box). The generator with topc 0 (gate contacts
# at the bottom only) draws the diffusion 0.835 (pfet) / 0.785 (nfet) above the ring's bottom
# and 0.475 below its top. A MIM's box is its metal3 plate (w + 1.86 by l + 0.4) and 0.7 a side.
proc half {d} {
  lassign $d inst model w l nf
  if {$model eq "res"} { return [list [expr {($nf-1)*0.415 + 0.74}] [expr {$l/2.0 + 2.645}]] }
  if {$model eq "mim"} { return [list [expr {($w + 1.86)/2.0 + 0.7}] [expr {($l + 0.4)/2.0}]] }
  set bot [expr {[string match p* $model] ? 0.835 : 0.785}]
  return [list [expr {$nf*($l+0.29)/2.0 + 0.57}] [expr {($w + $bot + 0.475)/2.0}]]
}

# Place one device group centred at (cx, cy); its terminals become stubs {x y net kind}:
# kind sd (an m2 stub from a via1), g (an m1 stub from a gate pad), c (an m4 stub from a MIM
# plate, down to a via3 + via2 below the MIM).
proc device {pre d cx cy} {
  global MODEL stubs
  lassign $d inst model w l nf cols fings tie
  lassign [half $d] hx hy
  if {$model eq "mim"} {
    set x0 [expr {$cx-$hx+0.7}]; set y0 [expr {$cy-$hy}]
    place $x0 $y0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${pre}$inst w $w l $l nx 1 ny 1
    # top plate (m4 over the capm) and the bottom plate's m4 strip at the right
    foreach {x net} [list [expr {$x0+1.2}] [lindex $fings 0] [expr {$x0+$w+1.6}] [lindex $cols 0]] {
      r metal4 [expr {$x-0.2}] [expr {$y0-1.6}] [expr {$x+0.2}] [expr {$y0+0.8}]
      lappend stubs [list $x [expr {$y0-1.6}] $net c]
    }
    return
  }
  place [expr {$cx-$hx}] [expr {$cy-$hy}]
  if {$model eq "res"} {
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${pre}$inst w $w l $l nx $nf guard 1 m 1
    set lev 0
    for {set k 0} {$k < $nf} {incr k} {
      set x [expr {$cx + ($k - ($nf-1)/2.0)*0.83}]
      foreach end {bot top} net [list [lindex $cols $k] [lindex $fings $k]] sgn {-1 1} {
        set ye [expr {$cy + $sgn*($l/2.0 + 1.0)}]
        if {$end eq "top" && $net eq [lindex $cols $k]} {
          # a dummy strip: top joined to bottom over the strip
          r metal1 [expr {$x-0.125}] [expr {$cy-$l/2.0-1.0}] [expr {$x+0.125}] $ye
        } elseif {[string index $net 0] ne "_"} {
          v1 $x $ye
          lappend stubs [list $x $ye $net sd]
        } elseif {[info exists first($net)]} {
          set xa $first($net)
          if {abs($x - $xa - 0.83) < 0.01} {
            r metal1 [expr {$xa-0.125}] [expr {$ye-0.125}] [expr {$x+0.125}] [expr {$ye+0.125}]
          } else {
            # nested halves: m2 jumpers on levels 0.5 apart over the strips' contacts
            set yj [expr {$cy + $sgn*($l/2.0 + 0.2 + $lev*0.5)}]
            incr lev
            v1 $xa $yj
            v1 $x $yj
            r metal2 [expr {$xa-0.16}] [expr {$yj-0.13}] [expr {$x+0.16}] [expr {$yj+0.13}]
          }
        } else { set first($net) $x }
      }
    }
    return
  }
  magic::gencell sky130::$MODEL($model) ${pre}$inst w $w l $l nf $nf guard 1 m 1 topc 0 botc 1
  set p [string match p* $model]
  set pitch [expr {$l + 0.29}]
  set db [expr {$cy - $hy + ($p ? 0.835 : 0.785)}]
  # source/drain columns: a via1 near the bottom of the m1 stripe, an m2 stub down from it
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$cx + ($k - $nf/2.0)*$pitch}]
    v1 $x [expr {$db + 0.16}]
    lappend stubs [list $x [expr {$db + 0.16}] [lindex $cols $k] sd]
  }
  # gates: each finger's bottom contact pad, an m1 stub down from it
  set pad [expr {$db - ($p ? 0.32 : 0.275)}]
  for {set j 0} {$j < $nf} {incr j} {
    lappend stubs [list [expr {$cx + ($j + 0.5 - $nf/2.0)*$pitch}] $pad [lindex $fings $j] g]
  }
  if {$tie eq "g"} {
    # DTMOS: locali from the fingers' contacts down to the ring's bottom side
    r locali [expr {$cx - $nf*$pitch/2.0 + 0.145}] [expr {$cy-$hy-0.085}] \
             [expr {$cx + $nf*$pitch/2.0 - 0.145}] [expr {$db - ($p ? 0.235 : 0.19)}]
  } elseif {$tie ne "-"} {
    # body on a column: locali from the column's top up to the ring's top side
    set x [expr {$cx + ($tie - $nf/2.0)*$pitch}]
    r locali [expr {$x-0.085}] [expr {$cy+$hy-0.475-0.1}] [expr {$x+0.085}] [expr {$cy+$hy+0.085}]
  }
}

# Draw one block with its lower rows under row 0; (x0, y0) is row 0's top-left corner. A port
# spine keeps its column free down to the block's bottom (and with full, up to its top too),
# for the way to its lane, which the top level draws.
# Returns {xleft ybottom ytop xright}; port(pre,port) gets each port spine's {x top bottom}.
proc block {pre rows ports x0 y0 full} {
  global ox oy stubs TP SP port
  set ox $x0; set oy $y0
  set ytop 0.0
  set chans {}
  set xr 0.0
  foreach row $rows {
    # devices packed left to right: rings shared where neighbours have one well (or the
    # substrate) and one height, else 0.6 apart, 1.8 between n-wells of two nets (1.27 um
    # rule), 1.0 between an n-well and a p-tap ring
    set hmax 0; set drop 0.75
    foreach d $row {
      set hmax [expr {max($hmax, 2*[lindex [half $d] 1])}]
      if {[lindex $d 1] eq "mim"} { set drop 2.6 }
    }
    set ybot [expr {$ytop - $hmax}]
    set x 0.0; set prev ""; set prevh 0
    set stubs {}
    foreach d $row {
      lassign [half $d] hx hy
      set well [lindex $d 8]
      if {$well eq ""} { set well sub }
      if {$prev ne ""} {
        if {$prev eq $well && abs($prevh-$hy) < 0.001 && $well ne "cap"} {
        } elseif {$prev eq $well || $well eq "cap"} { set x [expr {$x + 0.6}]
        } elseif {($prev eq "sub") != ($well eq "sub")} { set x [expr {$x + 1.0}]
        } else { set x [expr {$x + 1.8}] }
      }
      device $pre $d [expr {$x+$hx}] [expr {$ybot+$hy}]
      set x [expr {$x + 2*$hx}]
      set prev $well; set prevh $hy
    }
    set xr [expr {max($xr,$x)}]
    # the channel under the row: a track a net, in order of first use
    set nets {}
    foreach s $stubs { if {[lsearch $nets [lindex $s 2]] < 0} { lappend nets [lindex $s 2] } }
    set k 0
    foreach n $nets {
      set ty($n) [expr {$ybot - $drop - $k*$TP}]
      set lo($n) 1e9; set hi($n) -1e9
      incr k
    }
    # stubs to their tracks, left to right; a via2 on each, but where the stub before it is
    # on the same net and closer than 0.85, an m2 bridge to that one instead
    set px -1e9; set pn ""
    foreach s [lsort -real -index 0 $stubs] {
      lassign $s x ys n kind
      set yt $ty($n)
      switch $kind {
        sd { r metal2 [expr {$x-0.07}] $yt [expr {$x+0.07}] $ys }
        g  { r metal1 [expr {$x-0.115}] [expr {$yt-0.16}] [expr {$x+0.115}] $ys
             v1 $x $yt }
        c  { v3 $x $ys
             r metal3 [expr {$x-0.25}] [expr {$ys-0.25}] [expr {$x+0.25}] [expr {$ys+0.25}]
             v2 $x $ys
             r metal2 [expr {$x-0.07}] $yt [expr {$x+0.07}] $ys }
      }
      if {$pn eq $n && $x - $px < 0.85} {
        r metal2 $px [expr {$yt-0.185}] $x [expr {$yt+0.185}]
      } else { v2 $x $yt }
      set px $x; set pn $n
      set lo($n) [expr {min($lo($n),$x)}]; set hi($n) [expr {max($hi($n),$x)}]
    }
    foreach n $nets { lappend chans [list $n $ty($n) $lo($n) $hi($n)] }
    set ytop [expr {$ybot - $drop - ($k-1)*$TP - 1.0}]
  }
  set ybottom [expr {$ytop + 0.5}]
  # spines: one for each net on more than one channel, and for each port
  array set ports_of $ports
  foreach c $chans { lappend on([lindex $c 0]) $c }
  set spines {}
  foreach n [array names on] {
    if {[llength $on($n)] < 2 && ![info exists ports_of($n)]} continue
    set ys [lmap c $on($n) {lindex $c 1}]
    set t [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set b [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set sspan($n) [list $t $b]
    if {[info exists ports_of($n)]} {
      set b $ybottom
      if {$full} { set t 0.5 }
    }
    lappend spines [list $n $t $b]
  }
  # ports first (they run to the block's edge), then the longest; each takes the first
  # column free over its span
  set keyed {}
  foreach s $spines {
    lassign $s n t b
    lappend keyed [list [expr {([info exists ports_of($n)] ? 1000.0 : 0.0) + $t - $b}] $s]
  }
  set spines [lmap e [lsort -real -decreasing -index 0 $keyed] {lindex $e 1}]
  set cols {}
  foreach s $spines {
    lassign $s n t b
    set c 0
    foreach used $cols {
      set free 1
      foreach span $used { if {!($b > [lindex $span 0]+0.6 || $t < [lindex $span 1]-0.6)} { set free 0 } }
      if {$free} break
      incr c
    }
    if {$c == [llength $cols]} { lappend cols {} }
    lset cols $c [concat [lindex $cols $c] [list [list $t $b]]]
    set xs [expr {-1.2 - $c*$SP}]
    lassign $sspan($n) t b
    r metal2 [expr {$xs-0.15}] $b [expr {$xs+0.15}] $t
    set sx($n) $xs
    if {[info exists ports_of($n)]} { set port($pre,$n) [list [expr {$xs+$x0}] [expr {$t+$y0}] [expr {$b+$y0}]] }
  }
  foreach c $chans {
    lassign $c n yt x1 x2
    if {[info exists sx($n)]} { set x1 [expr {min($x1,$sx($n))}]; v2 $sx($n) $yt }
    r metal3 [expr {$x1-0.2}] [expr {$yt-0.175}] [expr {$x2+0.2}] [expr {$yt+0.175}]
  }
  set xl [expr {-1.2 - ([llength $cols]-1)*$SP - 0.5}]
  set ox 0.0; set oy 0.0
  return [list [expr {$x0+$xl}] [expr {$y0+$ybottom}] [expr {$y0+0.5}] [expr {$x0+$xr}]]
}

# ---------------------------------------------------------------------------------------------
load iselp_core -force

# ---- the top row: OTA1, OTA2 (ports down to the lanes below them); at the right, CMFB1 over
# CMFB2, the lanes ending at their spines (CMFB1's ports come down to them, CMFB2's up)
set b1 [block o1_ $OTA_ROWS $OTA1_PORTS 19.3 0.0 0]
set b2 [block o2_ $OTA_ROWS $OTA2_PORTS [expr {[lindex $b1 3] + 19.7}] 0.0 0]
set b3 [block c1_ $CMFB_ROWS $CMFB1_PORTS [expr {[lindex $b2 3] + 12.0}] 0.0 1]
set b4 [block c2_ $CMFB_ROWS $CMFB2_PORTS [expr {[lindex $b2 3] + 12.0}] [expr {[lindex $b3 1] - 2.0}] 1]
foreach b [list $b1 $b2 $b3 $b4] { puts "block $b" }
# the gaps above leave room for the spine columns (22 in an OTA, 14 in a CMFB as drawn)
if {[lindex $b1 0] < 0 || [lindex $b2 0] < [lindex $b1 3] + 0.5 || [lindex $b3 0] < [lindex $b2 3] + 0.5} {
  error "blocks overlap: widen the gaps between them"
}
set ylanes_top [expr {min([lindex $b1 1], [lindex $b2 1]) - 1.5}]
set ylane0 [expr {$ylanes_top - ([llength $LANES]-1)*$LP}]
proc lane {n} { global ylane0 LANES LP; return [expr {$ylane0 + [lsearch $LANES $n]*$LP}] }

# ---- the MIM array under the lanes: unit pitch px x py, channels of m3 tracks (one a net)
# right of each unit column, m4 stubs from the plates to the tracks, m4 buses above the array.
# Rules that set the pitches: capm to unrelated metal3 >= 1.34 um, metal3 wider than 3 um
# 0.4 um from other metal3.
set trk0 [expr {$UNIT + 2.3}]
set tw 0.40
set tp 0.75
# each channel: C1's nets side by side, vssa, C2's nets with a vssa shield between them (their
# coupling would add to C2 more than the C1 pair's adds to C1, and raise Q); the order mirrors
# from channel to channel so that p and n sides see the same neighbours
set mnets {v1p v1n vssa voutp voutn}
proc order {c} { return [expr {$c % 2 ? {v1n v1p vssa voutn vssa voutp} : {v1p v1n vssa voutp vssa voutn}}] }
array set mlanek {v1p 0 v1n 1 vssa 2 voutn 4 voutp 6}
set px [expr {$trk0 + 5*$tp + $tw + 1.14}]
set py [expr {$UNIT + 1.6}]
set ymim [expr {($MR+2)*$py + 1.0}]
set ox 5.6
set oy [expr {$ylane0 - 1.2 - 6*$LP - $ymim}]
if {$N1 + $N2 != $MR*$MC} { error "N1 + N2 must fill the MR x MC grid" }
# C2 as one block at the top centre, next to the buses (short vout tracks in few channels: the
# wiring on vout is the part of C2 that does not follow the MIM over the cap corners); C1 around
# it. Positions go in slots mirrored about the vertical axis (a pair, or the centre column's
# single when MC is odd; one group a slot, so each group's centroid lies on the axis), ranked
# from the top row down and from the centre out; C2 takes the first N2 units. Within each array
# a slot goes to the half (a or b) with fewer units so far, ties alternating, so the two halves
# keep equal counts and nearly one centroid.
set slots {}
for {set i [expr {$MR-1}]} {$i >= 0} {incr i -1} {
  if {$MC % 2} { lappend slots [list [list $i [expr {$MC/2}]]] }
  for {set j [expr {($MC-1)/2 - ($MC % 2)}]} {$j >= 0} {incr j -1} {
    lappend slots [list [list $i $j] [list $i [expr {$MC-1-$j}]]]
  }
}
array set cnt {C1a 0 C1b 0 C2a 0 C2b 0}
set tie 0
foreach sl $slots {
  set arr [expr {$cnt(C2a) + $cnt(C2b) < $N2 ? "C2" : "C1"}]
  if {$cnt(${arr}a) < $cnt(${arr}b)} { set h a } elseif {$cnt(${arr}b) < $cnt(${arr}a)} { set h b
  } else { set h [expr {$tie % 2 ? "b" : "a"}]; incr tie }
  foreach pos $sl { set grp([join $pos ,]) $arr$h; incr cnt($arr$h) }
}
if {$cnt(C2a) != $N2/2 || $cnt(C2b) != $N2/2 || $cnt(C1a) != $N1/2} { error "array halves unequal: [array get cnt]" }
array set top {C1a v1p C1b v1n C2a voutp C2b voutn D vssa}
array set bot {C1a v1n C1b v1p C2a voutn C2b voutp D vssa}
set used {}
for {set i -1} {$i <= $MR} {incr i} { for {set j -1} {$j <= $MC} {incr j} {
  if {[info exists grp($i,$j)]} { set gname $grp($i,$j) } else { set gname D }
  set x0 [expr {($j+1)*$px}]
  set y0 [expr {($i+1)*$py}]
  place $x0 $y0
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c_${gname}_[expr {$i+1}]_[expr {$j+1}] w $UNIT l $UNIT nx 1 ny 1
  # top plate (m4): stub left, low, to the channel left of the unit
  set tx [expr {$x0 - $px + $trk0 + [lsearch [order [expr {$j}]] $top($gname)]*$tp + $tw/2}]
  r metal4 [expr {$tx-0.2}] [expr {$y0+0.6}] [expr {$x0+0.6}] [expr {$y0+1.0}]
  v3 $tx [expr {$y0+0.8}]
  lappend used [list [g $tx] $top($gname) [expr {$y0+0.8}]]
  # bottom plate (its m4 contact strip at the right): stub right, high, to the channel right
  set bx [expr {$x0 + $trk0 + [lsearch [order [expr {$j+1}]] $bot($gname)]*$tp + $tw/2}]
  r metal4 [expr {$x0+$UNIT+1.4}] [expr {$y0+$UNIT-0.6}] [expr {$bx+0.2}] [expr {$y0+$UNIT-0.2}]
  v3 $bx [expr {$y0+$UNIT-0.4}]
  lappend used [list [g $bx] $bot($gname) [expr {$y0+$UNIT-0.4}]]
}}
foreach u $used {
  lassign $u x n y
  if {![info exists mlo($x)] || $y < $mlo($x)} { set mlo($x) $y }
  set mnet($x) $n
}
# the shields, from the lower of their neighbours' lowest vias up to the vssa bus
for {set c -1} {$c <= $MC+1} {incr c} {
  set o [order $c]
  foreach {n i} {voutp 0 voutn 0} { set xk($n) [g [expr {$c*$px + $trk0 + [lsearch $o $n]*$tp + $tw/2}]] }
  if {![info exists mlo($xk(voutp))] || ![info exists mlo($xk(voutn))]} continue
  set xs [g [expr {$c*$px + $trk0 + 4*$tp + $tw/2}]]
  set mlo($xs) [expr {min($mlo($xk(voutp)), $mlo($xk(voutn)))}]
  set mnet($xs) vssa
}
set mxmin 1e9; set mxmax -1e9
foreach x [array names mlo] {
  set yb [expr {$ymim + $mlanek($mnet($x))*$LP}]
  r metal3 [expr {$x-$tw/2}] [expr {$mlo($x)-0.2}] [expr {$x+$tw/2}] [expr {$yb+0.2}]
  v3 $x $yb
  set mxmin [expr {min($mxmin,$x)}]; set mxmax [expr {max($mxmax,$x)}]
  set n $mnet($x)
  if {![info exists bxmin($n)] || $x < $bxmin($n)} { set bxmin($n) $x }
}
# the array's buses, and m3 risers at their right ends up to the core's lanes
set k 0
foreach n $mnets {
  set yb [expr {$ymim + $mlanek($n)*$LP}]
  set xc [expr {$mxmax + 1.0 + $k*0.8}]
  r metal4 [expr {$bxmin($n)-0.3}] [expr {$yb-0.2}] [expr {$xc+0.2}] [expr {$yb+0.2}]
  set yl [expr {[lane $n] - $oy}]
  v3 $xc $yb
  v3 $xc $yl
  r metal3 [expr {$xc-0.25}] [expr {$yb-0.25}] [expr {$xc+0.25}] [expr {$yl+0.25}]
  lappend lanex($n) [expr {$xc + $ox}]
  incr k
}
if {$xc + $ox + 0.5 > [lindex $b4 0]} { error "the MIM array's risers reach CMFB2's spines" }
set ox 0.0; set oy 0.0

# port spines to the lanes, via2 + via3 on an m3 pad (0.33 x 0.76 for the m3 area rule)
foreach {pre ports} [list o1_ $OTA1_PORTS o2_ $OTA2_PORTS c1_ $CMFB1_PORTS c2_ $CMFB2_PORTS] {
  foreach {bn n} $ports {
    lassign $port($pre,$bn) x t b
    set yl [lane $n]
    r metal2 [expr {$x-0.15}] [expr {min($yl-0.2,$b)}] [expr {$x+0.15}] [expr {max($yl+0.2,$t)}]
    v2 $x $yl
    v3 $x $yl
    r metal3 [expr {$x-0.165}] [expr {$yl-0.38}] [expr {$x+0.165}] [expr {$yl+0.38}]
    lappend lanex($n) $x
  }
}
# lanes, each from its leftmost connection to its rightmost; ports labelled at the left end
foreach n $LANES {
  if {[string index $n 0] eq "_"} continue
  set yl [lane $n]
  set x2 [expr {[tcl::mathfunc::max {*}$lanex($n)] + 0.3}]
  set x1 [expr {[lsearch $PORTS $n] >= 0 ? 0.0 : [tcl::mathfunc::min {*}$lanex($n)] - 0.3}]
  r metal4 $x1 [expr {$yl-0.2}] $x2 [expr {$yl+0.2}]
  if {[lsearch $PORTS $n] >= 0} {
    box values [g $x1]um [g [expr {$yl-0.2}]]um [g [expr {$x1+1.0}]]um [g [expr {$yl+0.2}]]um
    label $n FreeSans 0.2um 0 0 0 center metal4
    port make [expr {[lsearch $PORTS $n]+1}]
  }
}

select top cell
puts "bbox [box values]"
save iselp_core
writeall force
gds write iselp_core.gds
quit -noprompt
