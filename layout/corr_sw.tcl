# corr_sw: switches of the capture bank (spice/corr_sw.spice), drawn with the kit's generators.
# Floorplan, top to bottom (um, origin at the reset NMOS):
#   R_S in two parts (res_generic_po, horizontal): Z | XRSA | rsm | XRSB | ns
#   deep n-well pocket (DNW and ring at VDD):
#     p-well at VREF: XMRN | XMWN | XMGN | XMHN | XMSN, guard rings shared (the body taps),
#     VREF rail on top
#     n-well band:           XMWP | XMGP under XMWN and XMGN (the window TG's halves face each other)
#   VDD rail (ring taps, PMOS taps)
#   logic PMOS row (n-well joined to the ring), routing channel, logic NMOS row, VSS rail
# Wiring: m1 on the devices, m2 straps across the fingers, m3 between rows; ports labelled on metal.
# Runs in build/layout (make layout); writes corr_sw.mag, corr_sw.gds and corr_sw.pockets.

# start from an empty cell: a corr_sw.mag left by an earlier run names generated cells not on disk
file delete -force corr_sw.mag
load corr_sw
snap internal

# ---- drawing helpers of this script: a box in um, pads and vias (vias painted last) ----
proc u {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} { box [u $x1] [u $y1] [u $x2] [u $y2]; paint $layer }
set ::cuts {}
proc cut {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }
# via1 on a vertical m1 strip (dir v) or on a horizontal m1 bar (dir h)
proc V1 {x y {dir v}} {
    if {$dir eq "v"} { R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else { R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
    R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    cut via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    R m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    cut via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc STK {x y {dir v}} { V1 $x $y $dir; V2 $x $y }
# m3 line (0.34 wide) along x or y
proc M3H {y x1 x2} { R m3 [expr {min($x1,$x2)-0.17}] [expr {$y-0.17}] [expr {max($x1,$x2)+0.17}] [expr {$y+0.17}] }
proc M3V {x y1 y2} { R m3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}] }
proc M2V {x y1 y2} { R m2 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] }
# a kit device, centred at (cx, cy)
proc place {name dev pars cx cy {rot 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$pars
    select cell $name
    if {$rot} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    set cxi [expr {round($cx/0.005)}]
    set cyi [expr {round($cy/0.005)}]
    move to [expr {$cxi - ($x2-$x1)/2}]i [expr {$cyi - ($y2-$y1)/2}]i
    select clear
}
proc label_port {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# ================= pocket: switch NMOS (lvt), p-well = VREF =================
# w = 5 um fingers; guard rings abut so that neighbours share one tap side
set yN 0.0
set cR 0.0                      ;# XMRN nf 12 (half width 3.66)
set cW [expr {$cR + 7.38}]      ;# XMWN nf 14 (4.14)
set cG [expr {$cW + 7.38}]      ;# XMGN nf 12
set cH [expr {$cG + 4.5}]       ;# XMHN nf 2  (1.26)
set cS [expr {$cH + 2.1}]       ;# XMSN nf 2
place XMRN nfet_01v8_lvt {w 5 l 0.15 nf 12 guard 1} $cR $yN
place XMWN nfet_01v8_lvt {w 5 l 0.15 nf 14 guard 1} $cW $yN
place XMGN nfet_01v8_lvt {w 5 l 0.15 nf 12 guard 1} $cG $yN
place XMHN nfet_01v8_lvt {w 5 l 0.15 nf 2 guard 1} $cH $yN
place XMSN nfet_01v8_lvt {w 5 l 0.15 nf 2 guard 1} $cS $yN

# window TG PMOS and range TG PMOS (lvt, L = 0.35), rings abutted, in the n-well band
set yP -7.69
set cWP $cW
set cGP [expr {$cW + 6.90}]
place XMWP pfet_01v8_lvt {w 5 l 0.35 nf 6 guard 1} $cWP $yP
place XMGP pfet_01v8_lvt {w 5 l 0.35 nf 12 guard 1} $cGP $yP

# deep n-well with the kit's ring (nwell 0.4 outside, 1.03 inside, n-taps on the edge)
set dx1 -5.19; set dx2 24.15; set dy1 -11.785; set dy2 5.025
box [u $dx1] [u $dy1] [u $dx2] [u $dy2]
sky130::deep_nwell_draw
# n-well band of the PMOS inside the pocket, joined to the ring: the p-well is the rest
set pwy1 -4.095
R nwell [expr {$dx1+1.03}] $dy1 [expr {$dx2-1.03}] $pwy1

# ---- m2 straps across the fingers: U at +1.2 (B side), D at -1.2 ----
# nfet (L 0.15): strip k of an nf-finger device at cx + (k - nf/2) 0.48
proc nstrips {cx nf par} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { if {$k % 2 == $par} { lappend xs [expr {$cx + ($k - $nf/2.0)*0.48}] } }
    return $xs
}
proc pstrips {cx nf par} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { if {$k % 2 == $par} { lappend xs [expr {$cx + ($k - $nf/2.0)*0.64}] } }
    return $xs
}
set yU [expr {$yN + 1.2}]; set yD [expr {$yN - 1.2}]
set yPU [expr {$yP + 1.2}]; set yPD [expr {$yP - 1.2}]
proc strap {y x1 x2} { R m2 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}] }
# B: odd strips of XMRN, XMWN, XMGN (the inner ones: fewer junctions on B)
foreach {c nf} [list $cR 12 $cW 14 $cG 12] { foreach x [nstrips $c $nf 1] { V1 $x $yU } }
strap $yU [expr {$cR-2.53}] [expr {$cG+2.53}]
# VREF: even strips of XMRN (D) and of XMHN (U)
foreach x [nstrips $cR 12 0] { V1 $x $yD }
strap $yD -3.6 [expr {$cR+3.01}]
foreach x [nstrips $cH 2 0] { V1 $x $yU }
strap $yU [expr {$cH-0.61}] 20.5
# ns: even strips of XMWN
foreach x [nstrips $cW 14 0] { V1 $x $yD }
strap $yD [expr {$cW-3.49}] [expr {$cW+3.49}]
# B7: even strips of XMGN, odd strip of XMHN
foreach x [nstrips $cG 12 0] { V1 $x $yD }
V1 $cH $yD
strap $yD [expr {$cG-3.01}] [expr {$cH+0.13}]
# PMOS: B on odd strips (U), ns (XMWP) and B7 (XMGP) on even strips (D)
foreach x [pstrips $cWP 6 1] { V1 $x $yPU }
foreach x [pstrips $cGP 12 1] { V1 $x $yPU }
strap $yPU [expr {$cWP-1.95}] [expr {$cGP+3.33}]
foreach x [pstrips $cWP 6 0] { V1 $x $yPD }
strap $yPD [expr {$cWP-2.05}] [expr {$cWP+2.05}]
foreach x [pstrips $cGP 12 0] { V1 $x $yPD }
strap $yPD [expr {$cGP-3.97}] [expr {$cGP+3.97}]
# XMSN: ns on its odd strip (U), rsm on the even ones (D)
set xSN $cS; set xSM 20.7
STK $xSN $yU
foreach x [nstrips $cS 2 0] { V1 $x $yD }
strap $yD [expr {$xSM-0.2}] [expr {$cS+0.64}]

# ---- gate bars (m1) over the generators' gate contacts ----
# nfet: odd fingers contacted on top, even ones below; pfet (L 0.35): every finger both ends
proc nbars {cx nf yc {xl {}} {xr {}}} {
    set h [expr {($nf-1)/2.0}]
    set t1 [expr {$cx + (1-$h)*0.48 - 0.145}]; set t2 [expr {$cx + ($nf-1-$h)*0.48 + 0.145}]
    set b1 [expr {$cx - $h*0.48 - 0.145}];     set b2 [expr {$cx + ($nf-2-$h)*0.48 + 0.145}]
    if {$xl ne ""} { set t1 [expr {min($t1,$xl)}]; set b1 [expr {min($b1,$xl)}] }
    if {$xr ne ""} { set t2 [expr {max($t2,$xr)}]; set b2 [expr {max($b2,$xr)}] }
    R m1 $t1 [expr {$yc+2.66}] $t2 [expr {$yc+2.89}]
    R m1 $b1 [expr {$yc-2.89}] $b2 [expr {$yc-2.66}]
}
proc pbars {cx nf yc {xr {}}} {
    set h [expr {($nf-1)/2.0*0.64 + 0.155}]
    set x2 [expr {$cx + $h}]; if {$xr ne ""} { set x2 [expr {max($x2,$xr)}] }
    R m1 [expr {$cx-$h}] [expr {$yc+2.705}] [expr {$cx+$h}] [expr {$yc+2.935}]
    R m1 [expr {$cx-$h}] [expr {$yc-2.935}] $x2 [expr {$yc-2.705}]
}
nbars $cR 12 $yN
nbars $cW 14 $yN
nbars $cG 12 $yN
nbars $cH 2 $yN 18.34 {}
nbars $cS 2 $yN {} 22.28
pbars $cWP 6 $yP
pbars $cGP 12 $yP 19.26

# ---- VREF: m1 rail on the shared top tap side, tied to the reset source strap ----
R m1 -3.6 3.14 22.45 3.43
cut mcon -3.45 3.2 22.25 3.37
M2V -3.45 [expr {$yD-0.25}] 3.43
R m2 -3.6 [expr {$yD-0.25}] -3.3 [expr {$yD+0.25}]
V1 -3.45 3.285
M2V 20.35 [expr {$yU-0.25}] 3.43
V1 20.35 3.285

# ---- m3 between the rows: B, ns, B7 ----
set xB 9.88; set xNS 5.7; set xB7 16.5
M3V $xB $yPU $yU;   V2 $xB $yU;  V2 $xB $yPU
M3V $xB7 $yPD $yD;  V2 $xB7 $yD; V2 $xB7 $yPD

# ================= R_S above the pocket: XRSA (Z side) and XRSB (ns side) =================
# rs_l, rs_k as in spice/corr_sw.spice; contacts 1.075 um in from each generated cell's ends
set rs_l 21.4; set rs_k 0.3
set lA [expr {round($rs_l*$rs_k/0.01)*0.01}]
set lB [expr {round(($rs_l-$lA)/0.01)*0.01}]
set yRS 6.8
set xRe 24.5                          ;# right end of the row
set cB [expr {$xRe - ($lB+4.3)/2}]
set cA [expr {$xRe - ($lB+4.3) - 0.5 - ($lA+4.3)/2}]
place XRSB res_generic_po [list w 2 l $lB guard 0] $cB $yRS 1
place XRSA res_generic_po [list w 2 l $lA guard 0] $cA $yRS 1
set xZ  [expr {$cA - $lA/2 - 1.075}]
set xMa [expr {$cA + $lA/2 + 1.075}]
set xMb [expr {$cB - $lB/2 - 1.075}]
set xNr [expr {$cB + $lB/2 + 1.075}]
# ns: both window halves and XMSN to XRSB's right terminal
M3V $xNS $yPD $yRS; V2 $xNS $yD; V2 $xNS $yPD
M3V $xSN $yU $yRS
M3H $yRS $xNS $xNr
R m1 [expr {$xNr-0.6}] [expr {$yRS-0.6}] [expr {$xNr+0.6}] [expr {$yRS+0.6}]
STK $xNr $yRS
# rsm: the two parts joined on m1, down on m2 over the pocket's top to XMSN (m3)
set yM 4.5
R m1 [expr {$xMa-0.6}] [expr {$yRS-0.6}] [expr {$xMb+0.6}] [expr {$yRS+0.6}]
V1 $xMa $yRS
M2V $xMa $yM $yRS
R m2 [expr {$xMa-0.13}] [expr {$yM-0.15}] $xSM [expr {$yM+0.15}]
V2 $xSM $yM
M3V $xSM $yD $yM; V2 $xSM $yD
# Z: left terminal
R m1 [expr {$xZ-0.9}] [expr {$yRS-0.9}] [expr {$xZ+0.9}] [expr {$yRS+0.9}]

# ================= VDD rail: pocket ring, PMOS rings, logic PMOS rings =================
set yLPt -12.3
R m1 [expr {$dx1-0.4}] -12.71 [expr {$dx2+0.4}] -10.875
cut mcon [expr {$dx1+0.2}] [expr {$dy1-0.115}] [expr {$dx2-0.2}] [expr {$dy1+0.055}]
cut mcon [expr {$cWP-2.5}] [expr {$yP-3.415}] [expr {$cGP+4.4}] [expr {$yP-3.245}]

# ================= logic (standard threshold) =================
# columns: IR0 IR1 (NOR2) IR2 | ND3 ND2 ND1 | IG1 IG2 | IS2 IS1;
# PMOS tops at yLPt, NMOS bottoms at yLNb
set yLNb -26.5
set yA -19.2; set yBt -19.9
# name cx | P: name w(finger) nf | N: name w x-offset
set cols {
    IR0 -5.4  XIR0P 4 1  XIR0N 1 0
    IR1 -2.7  XIR1P 4 1  XIR1N 1 0
    IR2  0.0  XIR2P 4 2  XIR2N 4 -0.22
    ND3  2.7  XND3P 2 1  XND3N 3 0
    ND2  5.12 XND2P 2 1  XND2N 3 0
    ND1  7.54 XND1P 2 1  XND1N 3 0
    IG1 10.25 XIG1P 3 2  XIG1N 3 -0.22
    IG2 13.2  XIG2P 4 2  XIG2N 4 -0.22
    IS2 16.15 XIS2P 4 2  XIS2N 4 -0.22
    IS1 19.1  XIS1P 4 2  XIS1N 4 -0.22
}
R nwell -6.9 -18.6 20.6 -12.0
# VDD rail on past the pocket, over the NOR2's PMOS ring
R m1 -6.9 -12.71 [expr {$dx1-0.4}] -10.875
foreach {col cx pn pw pnf nn nw nof} $cols {
    set ypc [expr {$yLPt - $pw/2.0 - 1.095}]
    set ync [expr {$yLNb + $nw/2.0 + 0.995}]
    set xn [expr {$cx + $nof}]
    place $pn pfet_01v8 [list w $pw l 0.15 nf $pnf guard 1] $cx $ypc
    place $nn nfet_01v8 [list w $nw l 0.15 nf 1 guard 1] $xn $ync
    set P($col) [list $cx $ypc $pw $pnf]
    set N($col) [list $xn $ync $nw]
    # PMOS ring taps under the VDD rail
    set hx [expr {$pnf == 1 ? 1.055 : 1.315}]
    cut mcon [expr {$cx-$hx+0.35}] [expr {$yLPt-0.35}] [expr {$cx+$hx-0.35}] [expr {$yLPt-0.18}]
    # NMOS ring taps to the VSS rail (m2) at the two bottom corners
    foreach dx {-0.79 0.79} {
        set x [expr {$xn+$dx}]; set y [expr {$yLNb+0.21}]
        R m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        cut mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        V1 $x $y
    }
    # PMOS sources up to the VDD rail (not XIR1P's: the NOR2's series node), NMOS source
    # (strip k0) down to the VSS rail
    set yps [expr {$ypc + $pw/2.0 - 0.3}]
    if {$pnf == 1} { set srcs [list [expr {$cx-0.22}]] } else { set srcs [list [expr {$cx-0.48}] [expr {$cx+0.48}]] }
    if {$col ne "IR1"} { foreach x $srcs { V1 $x $yps; M2V $x $yps -12.2; V1 $x -12.2 } }
    # drain strip of the PMOS: cx + 0.22 (nf 1) or cx (nf 2); NMOS drain strip xn + 0.22
    set xd [expr {$pnf == 1 ? $cx + 0.22 : $cx}]
    set ypd [expr {$ypc - $pw/2.0 + 0.3}]
    set ynd [expr {$ync + $nw/2.0 - 0.3}]
    set yns [expr {$ync - $nw/2.0 + 0.3}]
    set PD($col) [list $xd $ypd]
    set ND($col) [list [expr {$xn+0.22}] $ynd]
    if {$col ne "ND2" && $col ne "ND1"} { V1 [expr {$xn-0.22}] $yns; M2V [expr {$xn-0.22}] $yns [expr {$yLNb+0.5}] }
    # gate: PMOS bottom contact to NMOS top contact
    set ypg [expr {$ypc - $pw/2.0 - 0.205}]
    set yng [expr {$ync + $nw/2.0 + 0.16}]
    # the contact left free at the other end gets the metal area of met1.6
    set ypt [expr {$ypc + $pw/2.0 + 0.205}]
    set ynb [expr {$ync - $nw/2.0 - 0.39}]
    if {[lsearch {IR0 IR1 ND2 ND1 IS1} $col] < 0} { R m1 [expr {$xn-0.2}] $ynb [expr {$xn+0.2}] [expr {$ynb+0.23}] }
    if {$pnf == 1} { R m1 [expr {$cx-0.145}] $yng [expr {$cx+0.145}] $ypg
        R m1 [expr {$cx-0.2}] $ypt [expr {$cx+0.2}] [expr {$ypt+0.23}]
    } else {
        R m1 [expr {$cx-0.385}] $yng [expr {$cx-0.075}] $ypg
        # second finger's top contact around the right side to the bottom one
        R m1 [expr {$cx+0.095}] $ypt [expr {$cx+0.99}] [expr {$ypt+0.23}]
        R m1 [expr {$cx+0.76}] [expr {$ypg-0.23}] [expr {$cx+0.99}] [expr {$ypt+0.23}]
        R m1 [expr {$cx-0.385}] [expr {$ypg-0.23}] [expr {$cx+0.99}] $ypg
    }
}
# VSS rail (m2) under the NMOS row
R m2 -6.9 [expr {$yLNb-0.6}] 20.6 [expr {$yLNb+0.5}]

# inverter outputs: PMOS drain to NMOS drain on m2 (IR1 IR2 ND1 IG1 IG2 IS2 IS1)
foreach col {IR1 IR2 ND1 IG1 IG2 IS2 IS1} {
    lassign $PD($col) xp yp; lassign $ND($col) xn yn
    V1 $xp $yp; V1 $xn $yn
    M2V $xp $yp $yBt
    if {abs($xp-$xn) > 0.001} { R m2 [expr {min($xp,$xn)-0.13}] [expr {$yBt-0.13}] [expr {max($xp,$xn)+0.13}] [expr {$yBt+0.13}] }
    M2V $xn $yBt $yn
}
# NOR2: series node rstp (XIR0P drain to XIR1P source, m2 at the PMOS middle); XIR0N's drain
# over to rstb, XIR1's output line
set ymid [lindex $P(IR0) 1]
set xr0 [lindex $PD(IR0) 0]; set xr1 [expr {[lindex $P(IR1) 0]-0.22}]
V1 $xr0 $ymid; V1 $xr1 $ymid
R m2 $xr0 [expr {$ymid-0.13}] $xr1 [expr {$ymid+0.13}]
lassign $ND(IR0) xn0 yn0
set yj -21.5
V1 $xn0 $yn0; M2V $xn0 $yn0 $yj
R m2 [expr {$xn0-0.13}] [expr {$yj-0.13}] [expr {[lindex $ND(IR1) 0]+0.13}] [expr {$yj+0.13}]
# NAND3 pull-up drains (ND3, ND2) into the channel
foreach col {ND3 ND2} { lassign $PD($col) xp yp; V1 $xp $yp; M2V $xp $yp $yBt; V2 $xp $yBt }
# NAND3 stack: ND3 (rstb, from VSS) - nb - ND2 (EN) - na - ND1 (WIN) - nd
foreach {a b} {ND3 ND2 ND2 ND1} {
    set xa [expr {[lindex $N($a) 0]+0.22}]; set xb [expr {[lindex $N($b) 0]-0.22}]
    set y [lindex $N($a) 1]
    R m1 $xa [expr {$y-0.15}] $xb [expr {$y+0.15}]
}
# channel (m3): track A: rstb, gn, selb; track B: nd
proc gjog {col y} {
    lassign $::P($col) cx
    if {[lindex $::P($col) 3] == 1} { set sx [expr {$cx-0.6}]; set x2 [expr {$cx+0.145}]
    } else { set sx [expr {$cx-0.9}]; set x2 [expr {$cx-0.075}] }
    R m1 [expr {$sx-0.16}] [expr {$y-0.13}] $x2 [expr {$y+0.13}]
    STK $sx $y h
    return $sx
}
set a1 [lindex $PD(IR1) 0]; V2 $a1 $yA
gjog IR2 $yA; set a2 [gjog ND3 $yA]
M3H $yA $a1 $a2
set b1 [lindex $PD(ND3) 0]; set b2 [gjog IG1 $yBt]
V2 [lindex $PD(ND1) 0] $yBt
M3H $yBt $b1 $b2
set g1 [lindex $PD(IG1) 0]; V2 $g1 $yA; set g2 [gjog IG2 $yA]
M3H $yA $g1 $g2
set s1 [gjog IS2 $yA]; set s2 [lindex $PD(IS1) 0]; V2 $s2 $yA
M3H $yA $s1 $s2

# ---- gate lines up to the pocket (m3), from the drivers' PMOS drains ----
# rstd -> XMRN; gn -> XMWN; gp -> XMWP; seld -> XMGN; selb -> XMGP, XMHN
proc up {col xt yj ytop} {
    lassign $::PD($col) xd yd
    V2 $xd $yd
    M3V $xd $yd $yj
    M3H $yj $xd $xt
    M3V $xt $yj $ytop
}
set yNt [expr {$yN+2.79}]; set yNb [expr {$yN-2.79}]
set yPt [expr {$yP+2.835}]; set yPb [expr {$yP-2.835}]
up IR2 0.0 -11.6 $yNt
STK 0.0 $yNb h; STK 0.0 $yNt h
up IG1 6.7 -11.6 $yNt
STK 6.7 $yNb h; STK 6.7 $yNt h
up IG2 7.7 -10.9 $yPt
STK 7.7 [expr {$yPb+0.015}] h; STK 7.7 $yPt h
up IS2 14.5 -10.2 $yNt
STK 14.5 $yNb h; STK 14.5 $yNt h
up IS1 18.5 -9.5 $yNt
# seld on to XMSN: m2 under the pocket's row, m3 up through the gate contacts
set ySel -3.35; set xSG 22.12
V2 14.5 $ySel
R m2 14.5 [expr {$ySel-0.15}] $xSG [expr {$ySel+0.15}]
V2 $xSG $ySel
M3V $xSG $ySel $yNt
STK $xSG $yNb h; STK $xSG $yNt h
STK [lindex $PD(IS1) 0] [expr {$yPb+0.015}] h
STK 18.5 $yNb h; STK 18.5 $yNt h

# ---- inputs: NMOS bottom contact down to the cell's lower edge (m1) ----
set yBot [expr {$yLNb - 1.0}]
foreach {col name} {IR0 PD IR1 RST ND2 EN ND1 WIN IS1 SEL} {
    set x [lindex $N($col) 0]
    set ynb [expr {[lindex $N($col) 1] - [lindex $N($col) 2]/2.0 - 0.16}]
    R m1 [expr {$x-0.145}] $yBot [expr {$x+0.145}] $ynb
    set IN($name) $x
}

# ================= contacts last (painting over a contact would cut it) =================
foreach c $::cuts { lassign $c l x1 y1 x2 y2; R $l $x1 $y1 $x2 $y2 }

# ================= ports, in the order of the .subckt line, and inner labels =================
label_port Z    m1 [expr {$xZ-0.5}] [expr {$yRS-0.5}] [expr {$xZ+0.5}] [expr {$yRS+0.5}]
label_port B    m3 [expr {$xB-0.17}] -3.0 [expr {$xB+0.17}] -2.0
label_port B7   m3 [expr {$xB7-0.17}] -5.0 [expr {$xB7+0.17}] -4.0
label_port VREF m1 -2.0 3.14 -1.0 3.43
foreach name {WIN EN RST} { set x $IN($name); label_port $name m1 [expr {$x-0.145}] $yBot [expr {$x+0.145}] [expr {$yBot+0.4}] }
foreach name {SEL PD} { set x $IN($name); label_port $name m1 [expr {$x-0.145}] $yBot [expr {$x+0.145}] [expr {$yBot+0.4}] }
label_port VDD  m1 -4.0 -12.71 -3.0 -10.875
label_port VSS  m2 -4.0 [expr {$yLNb-0.6}] -3.0 [expr {$yLNb+0.5}]
box [u [expr {$xNS-0.17}]] [u 4.0] [u [expr {$xNS+0.17}]] [u 4.5]; label ns c m3
box [u 12.0] [u [expr {$yM-0.15}]] [u 12.5] [u [expr {$yM+0.15}]]; label rsm c m2
box [u -4.5] [u [expr {$ymid-0.13}]] [u -4.0] [u [expr {$ymid+0.13}]]; label rstp c m2

# ================= pocket file: p-well (body) and DNW, as drawn =================
set pwx1 [expr {$dx1+1.03}]; set pwx2 [expr {$dx2-1.03}]; set pwy2 [expr {$dy2-1.03}]
set pwa [expr {($pwx2-$pwx1)*($pwy2-$pwy1)}]
set pwp [expr {2*(($pwx2-$pwx1)+($pwy2-$pwy1))}]
set dna [expr {($dx2-$dx1)*($dy2-$dy1)}]
set dnp [expr {2*(($dx2-$dx1)+($dy2-$dy1))}]
set f [open corr_sw.pockets w]
puts $f "# written by layout/corr_sw.tcl"
puts $f [format "switch_nmos VREF %.2f %.2f %.2f %.2f" $pwa $pwp $dna $dnp]
close $f

select top cell
save corr_sw
gds write corr_sw
quit -noprompt
