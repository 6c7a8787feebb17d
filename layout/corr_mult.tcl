# corr_mult: the stacked multiplier core, drawn in Magic (architecture sections 3, 4 and 7).
# Run by `make layout` in build/layout: writes corr_mult.mag, corr_mult.gds and corr_mult.pockets.
#
# Floorplan (y up, um, origin at the centre of the triode quad), every device in 4 um fingers:
#   y = +21.9   DUM  XMF1  XMF3  DUM       followers w=32 nf=8, upper pair (drain VDD), bias R above
#   y =  +7.3   DUM  T2a T1a T3a T4a  DUM  triode quad, two halves a core (w=16 nf=4 each)
#   y =  -7.3   DUM  T4b T3b T1b T2b  DUM  on diagonals: all four cores share the array's centroid
#   y = -21.9   DUM  XMF2  XMF4  DUM       followers, lower pair (drain Z), bias R below
# Every NMOS (dummies too) sits in its own deep n-well pocket (dnwell 6.3 um apart), its
# p-well tied to its source by li through the device's own p-tap ring; DNW rings at VDD.
# Z is the met2 spine on x = 0 between the four Z-body pockets (equal stubs) and the lower
# followers' drains; A1, A3 run in the centre gap (met3/met4, crossing once), B2, B4 in the
# gaps beside the centre columns. Core gate tracks (met1) run in the channel at y = 0, the
# anti-phase ones kept apart; TPH and TNH end in their bias resistors laid along the channel,
# TPL and TNL in resistors beyond the left dummies; follower gates go straight to resistors
# above and below their rows. Source met1 covers the source end of its strips, drain met1 the
# other end (40% each), contacts 40% of each strip, bars 1.4 um either side of the row.
# 4 um fingers give the follower pockets 33.6 um2 and 23.2 um of p-well (38.3 and 26.9 with
# 2 um fingers); the cores share the finger so that their replicas in corr_bias track both.
# Metal: met1 gates and rails, met2 source/drain bars and Z, met3/met4 A and B routes.

set cell corr_mult
# a view left by an earlier run would be loaded and drawn over: start from an empty cell
file delete -force $cell.mag
load $cell
snap internal

proc fm {v} { return [format "%.3fum" $v] }
proc R {layer x1 y1 x2 y2} {
    box [fm $x1] [fm $y1] [fm $x2] [fm $y2]
    paint $layer
}
# contacts with their metal pads (0.03 um or more on every side)
proc V1 {x y} { R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                R metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc V2 {x y} { R metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
                R metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
                R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc V3 {x y} { R metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
                R metal4 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
                R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
# wires: horizontal (H) and vertical (W) of width w centred on their line
proc H {layer y x1 x2 {w 0.3}} { R $layer [expr {min($x1,$x2)-$w/2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+$w/2}] [expr {$y+$w/2}] }
proc W {layer x y1 y2 {w 0.3}} { R $layer [expr {$x-$w/2}] [expr {min($y1,$y2)-$w/2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+$w/2}] }

set pockets {}
# One pocket: nfet_01v8_lvt with nf 2 um fingers and its p-tap ring at (cx, cy), the DNW
# around it, the body tied to the source strips, gate contacts joined into a C on side gs
# (+1 right, -1 left), source vias (even strips) at cy + 0.25 sy, drain vias (odd strips) at
# cy - 0.25 sy, each row of vias on a met2 bar; the DNW ring's li strapped by mcon on side rs
# (+1 top, -1 bottom), under the VDD rail. Returns the gate corner (x, y) for the stub.
proc pocket {name body nf cx cy gs sy rs} {
    global pockets fw
    set xs [expr {0.24*$nf}]
    set h [expr {$fw/2.0}]
    # the device, its cell moved to centre on (cx, cy)
    box [fm $cx] [fm $cy] [fm $cx] [fm $cy]
    # source metal on the source end of the strips, drain metal on the other: the two never
    # face each other across a strip gap (the anchor's sign kept as a string: expr drops a "+")
    if {$sy > 0} { set vs "+40"; set vd "-40" } else { set vs "-40"; set vd "+40" }
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $fw l 0.15 nf $nf guard 1 \
        diffcov 40 viasrc $vs viadrn $vd
    select cell $name
    move to [fm [expr {$cx-$xs-0.835}]] [fm [expr {$cy-$h-1.05}]]
    select clear
    # isolated p-well on the ring's outer edge (Magic's DRC allows no less), DNW and its nwell
    # ring 1.03 um beyond it (kit procedure): the pocket's junction sits on A1..B4
    set px [expr {$xs+0.835}]; set py [expr {$h+1.05}]
    R pwell [expr {$cx-$px}] [expr {$cy-$py}] [expr {$cx+$px}] [expr {$cy+$py}]
    set dx [expr {$px+1.03}]; set dy [expr {$py+1.03}]
    box [fm [expr {$cx-$dx}]] [fm [expr {$cy-$dy}]] [fm [expr {$cx+$dx}]] [fm [expr {$cy+$dy}]]
    sky130::deep_nwell_draw
    set yl [expr {$cy+$rs*($dy+0.03)}]
    R mcon [expr {$cx-$dx+1.0}] [expr {$yl-0.085}] [expr {$cx+$dx-1.0}] [expr {$yl+0.085}]
    lappend pockets [format "%s %s %.2f %.2f %.2f %.2f" $name $body \
        [expr {4*$px*$py}] [expr {4*($px+$py)}] [expr {4*$dx*$dy}] [expr {4*($dx+$dy)}]]
    # body: li from the ring to the outer source strips
    R locali [expr {$cx-$xs-0.6}] [expr {$cy-0.3}] [expr {$cx-$xs+0.05}] [expr {$cy+0.3}]
    R locali [expr {$cx+$xs-0.05}] [expr {$cy-0.3}] [expr {$cx+$xs+0.6}] [expr {$cy+0.3}]
    # gate: top and bottom contact rows joined by a met1 C on side gs
    set gx [expr {$cx+$gs*($xs+0.5)}]
    set g0 [expr {$h+0.16}]; set g1 [expr {$h+0.45}]
    R metal1 [expr {$cx-$xs+0.095}] [expr {$cy+$g0}] [expr {$cx+$xs-0.095}] [expr {$cy+$g1}]
    R metal1 [expr {$cx-$xs+0.095}] [expr {$cy-$g1}] [expr {$cx+$xs-0.095}] [expr {$cy-$g0}]
    R metal1 [expr {min($gx,$cx+$gs*$xs)-0.15}] [expr {$cy+$g0}] [expr {max($gx,$cx+$gs*$xs)+0.15}] [expr {$cy+$g1}]
    R metal1 [expr {min($gx,$cx+$gs*$xs)-0.15}] [expr {$cy-$g1}] [expr {max($gx,$cx+$gs*$xs)+0.15}] [expr {$cy-$g0}]
    R metal1 [expr {$gx-0.15}] [expr {$cy-$h-0.5}] [expr {$gx+0.15}] [expr {$cy+$h+0.5}]
    # source and drain vias and bars
    set ys [expr {$cy+$::so*$sy}]; set yd [expr {$cy-$::so*$sy}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx-$xs+0.48*$k}]
        if {$k % 2 == 0} { V1 $x $ys } else { V1 $x $yd }
    }
    H metal2 $ys [expr {$cx-$xs}] [expr {$cx+$xs}] 0.3
    H metal2 $yd [expr {$cx-$xs+0.48}] [expr {$cx+$xs-0.48}] 0.3
    return [list $gx [expr {$cy+$h+0.295}] [expr {$cy-$h-0.295}] $ys $yd $xs]
}
# A dummy: source, drain, gate and body joined (dropped by LVS as shorted), tied to VSS
# through its source bar; gate C on the right.
proc dummy {name nf cx cy rs} {
    lassign [pocket $name VSS $nf $cx $cy 1 1 $rs] gx gt gb ys yd xs
    set xl [expr {$cx-$xs-0.5}]
    H metal2 $ys $xl [expr {$cx+$xs}]
    H metal2 $yd $xl [expr {$cx+$xs}]
    W metal2 $xl $ys $yd 0.3
    H metal2 $ys $cx $gx
    V1 $gx $ys
    return [list $ys $yd]
}

# ---------------- placement ----------------
# 4 um fingers (fw): rows qy (quad) and fy (followers) from the centre, their DNW 6.3 um apart;
# source and drain bars so = 1.4 um either side of a row's centre: quad sources at |y| = qs,
# drains at qd; followers' sources at |y| = fs (toward the quad), drains at fd
set fw 4
set so 1.4
set qy 7.3; set fy 21.9
set qs [expr {$qy+$so}]; set qd [expr {$qy-$so}]
set fs [expr {$fy-$so}]; set fd [expr {$fy+$so}]
set vss_x 28.5
# triode quad: core halves w=16 nf=4 (xs 0.96 um); columns at +-7.1 and +-21.3
# row r0 (y = qy): sources above, drains below, gates exit down (right C)
# row r1 (y = -qy): sources below, drains above, gates exit up (left C)
set qxs 0.96
set g_c0r0 [pocket XMT2a VSS 4 -21.3  $qy  1  1  1]
set g_c1r0 [pocket XMT1a Z   4  -7.1  $qy  1  1  1]
set g_c2r0 [pocket XMT3a Z   4   7.1  $qy  1  1  1]
set g_c3r0 [pocket XMT4a VSS 4  21.3  $qy  1  1  1]
set g_c0r1 [pocket XMT4b VSS 4 -21.3 -$qy -1 -1 -1]
set g_c1r1 [pocket XMT3b Z   4  -7.1 -$qy -1 -1 -1]
set g_c2r1 [pocket XMT1b Z   4   7.1 -$qy -1 -1 -1]
set g_c3r1 [pocket XMT2b VSS 4  21.3 -$qy -1 -1 -1]
# followers w=32 nf=8 (xs 1.92 um) at x = +-fx: upper pair sources at fs, drains (VDD) at fd;
# lower pair sources at -fs, drains (Z) at -fd; gate C on the side toward the centre
set fx 8.14; set fxs 1.92
set g_f1 [pocket XMF1 A1 8 -$fx  $fy  1 -1  1]
set g_f3 [pocket XMF3 A3 8  $fx  $fy -1 -1  1]
set g_f2 [pocket XMF2 B2 8 -$fx -$fy  1  1 -1]
set g_f4 [pocket XMF4 B4 8  $fx -$fy -1  1 -1]
# dummies at the ends of every row
dummy DUMQ1 4 -35.5  $qy  1
dummy DUMQ2 4  35.5  $qy  1
dummy DUMQ3 4 -35.5 -$qy -1
dummy DUMQ4 4  35.5 -$qy -1
dummy DUMF1 8 -27.3  $fy  1
dummy DUMF2 8  27.3  $fy  1
dummy DUMF3 8 -27.3 -$fy -1
dummy DUMF4 8  27.3 -$fy -1
# inner ends of the bars: quad sources (a), quad drains (b), follower sources (c), drains (d)
set qa [expr {7.1-$qxs}]; set qb [expr {7.1-$qxs+0.48}]
set fc [expr {$fx-$fxs}]; set fe [expr {$fx-$fxs+0.48}]
# T2, T4 drains' ends toward the centre column
set qt [expr {21.3-$qxs+0.48}]

# ---------------- Z: spine on x = 0 ----------------
H metal2  $qs -$qa $qa
H metal2 -$qs -$qa $qa
H metal2 -$fd -$fe $fe
W metal2 0 $qs -$fd

# ---------------- A1, A3: centre gap ----------------
# A1: XMF1 source (fs) -> met3 x -1.6 -> T1a drain (qd) -> jog at y 2.0 -> met4 x 0.8 -> T1b drain (-qd)
H metal2 $fs -$fc -1.6
H metal2  $qd -$qb -1.6
V2 -1.6 $fs
V2 -1.6  $qd
W metal3 -1.6 $fs 2.0
H metal3 2.0 -1.6 0.8
V3 0.8 2.0
W metal4 0.8 2.0 -$qd
H metal2 -$qd 0.8 $qb
V2 0.8 -$qd
V3 0.8 -$qd
# A3: XMF3 source (fs) -> met4 x 1.6 -> T3a drain (qd) -> jog at y -2.0 -> met3 x -0.8 -> T3b drain (-qd)
H metal2 $fs 1.6 $fc
H metal2  $qd 1.6 $qb
V2 1.6 $fs
V3 1.6 $fs
V2 1.6  $qd
V3 1.6  $qd
W metal4 1.6 $fs -2.0
V3 1.6 -2.0
H metal3 -2.0 1.6 -0.8
W metal3 -0.8 -2.0 -$qd
H metal2 -$qd -$qb -0.8
V2 -0.8 -$qd

# ---------------- B2, B4: gaps beside the centre columns ----------------
# B2: T2a drain (-21.3, qd) -> met3 x -15.0 -> XMF2 source (-fs); met3 y -14.1 -> x 13.2 -> T2b drain (21.3, -qd)
H metal2 $qd -$qt -15.0
V2 -15.0 $qd
W metal3 -15.0 $qd -$fs
H metal2 -$fs -15.0 -[expr {$fx+$fxs}]
V2 -15.0 -$fs
H metal3 -14.1 -15.0 13.2
W metal3 13.2 -14.1 -$qd
H metal2 -$qd 13.2 $qt
V2 13.2 -$qd
# B4: T4a drain (21.3, qd) -> met4 x 15.0 -> XMF4 source (-fs); met4 y -15.1 -> x -13.2 -> T4b drain (-21.3, -qd)
H metal2 $qd 15.0 $qt
V2 15.0 $qd
V3 15.0 $qd
W metal4 15.0 $qd -$fs
H metal2 -$fs [expr {$fx+$fxs}] 15.0
V2 15.0 -$fs
V3 15.0 -$fs
H metal4 -15.1 15.0 -13.2
W metal4 -13.2 -15.1 -$qd
H metal2 -$qd -$qt -13.2
V2 -13.2 -$qd
V3 -13.2 -$qd

# ---------------- VSS: met2 spines at x = +-28.5, met1 rail and substrate tap below ----------------
# follower gate resistors at y = +-ry, the VSS rail 6 um beyond the lower ones
set ry [expr {$fy+9.5}]
set yv [expr {-$ry-6.0}]
foreach s {-1 1} {
    set x [expr {$s*$vss_x}]
    W metal2 $x $fd $yv
    V1 $x $yv
    # T2/T4 sources and the quad dummies' source bars
    H metal2  $qs $x [expr {$s*(21.3+$qxs)}]
    H metal2 -$qs $x [expr {$s*(21.3+$qxs)}]
    H metal2  $qs $x [expr {$s*(35.5-$qxs+0.06)}]
    H metal2 -$qs $x [expr {$s*(35.5-$qxs+0.06)}]
}
H metal1 $yv -28.5 28.5
R locali -28.1 [expr {$yv-0.17}] 28.1 [expr {$yv+0.17}]
R psubdiffcont -28.0 [expr {$yv-0.085}] 28.0 [expr {$yv+0.085}]
R psubdiff -28.1 [expr {$yv-0.2}] 28.1 [expr {$yv+0.2}]
R mcon -27.8 [expr {$yv-0.085}] 27.8 [expr {$yv+0.085}]

# ---------------- VDD: rails over the DNW rings' straps, joined at x = +-47 ----------------
# each rail over the straps of its row's pockets (strap fw/2 + 2.11 um from the row's centre)
set r1 [expr {$fy+$fw/2.0+2.11}]; set r0 [expr {$qy+$fw/2.0+2.11}]
foreach y [list $r1 $r0 -$r0 -$r1] { H metal1 $y -47.0 47.0 }
W metal1 -47.0 $r1 -$r1
W metal1  47.0 $r1 -$r1
# upper followers' drains (fd) rise to the rail on the outer side
foreach {cx s} [list -$fx -1 $fx 1] {
    set x [expr {$cx+$s*($fxs+0.55)}]
    H metal2 $fd $x [expr {$cx-$s*($fxs-0.48)}]
    W metal2 $x $fd $r1
    V1 $x $r1
}

# ---------------- core gates: met1 tracks in the channel, bias R at its ends ----------------
# TPL y 2.2 (T4a, T4b), TPH y 0.6 (T1a, T1b), TNH y -0.6 (T3a, T3b), TNL y -2.2 (T2a, T2b):
# in-phase gates side by side, the long anti-phase pair (TPL, TNL) 4.4 um apart; bias
# resistors just beyond the quad's end dummies
proc gstub {g yt} {
    lassign $g gx gt gb
    if {abs($yt-$gt) < abs($yt-$gb)} { set y0 $gt } else { set y0 $gb }
    V1 $gx $y0
    W metal2 $gx $y0 $yt
    V1 $gx $yt
}
gstub $g_c3r0  2.2; gstub $g_c0r1  2.2
gstub $g_c1r0  0.6; gstub $g_c2r1  0.6
gstub $g_c2r0 -0.6; gstub $g_c1r1 -0.6
gstub $g_c0r0 -2.2; gstub $g_c3r1 -2.2
set x3a [lindex $g_c2r0 0]
H metal1  2.2 -41.5 [lindex $g_c3r0 0] 0.2
H metal1  0.6 [lindex $g_c1r0 0] 5.86 0.2
H metal1 -0.6 [lindex $g_c1r1 0] 10.96 0.2
R metal1 [expr {$x3a-0.16}] -0.76 11.16 -0.44
H metal1 -2.2 -30.0 [lindex $g_c3r1 0] 0.2
W metal1 -30.0 -2.2 -0.6 0.2
H metal1 -0.6 -43.5 -30.0 0.2
# resistors (res_high_po 0.35 x 2.4, no guard ring: body on the substrate, VSS)
foreach {name x} {XRB7 -41.5 XRB8 -43.5} {
    box [fm [expr {$x-0.175}]] [fm -3.28] [fm [expr {$x-0.175}]] [fm -3.28]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 2.4 guard 0
    select cell $name
    move to [fm [expr {$x-0.175}]] [fm -3.28]
    select clear
}
# TPH and TNH: their resistors lie along their tracks in the channel (rotated), VGH joins the far ends
foreach {name xc y} {XRB5 8.79 0.6 XRB6 13.91 -0.6} {
    box [fm $xc] [fm $y] [fm $xc] [fm $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 2.4 guard 0
    select cell $name
    rotate 90
    move to [fm [expr {$xc-3.28}]] [fm [expr {$y-0.175}]]
    select clear
}
H metal1  0.6 11.86 18.0 0.2
H metal1 -0.6 16.96 18.0 0.2
W metal1 18.0 -0.6 0.6 0.2
# gate ends: TPL -> XRB7 top (x -41.5), TNL -> XRB8 bottom (-43.5)
W metal1 -43.5 -0.6 -1.3 0.2
# bias ends: VGL joins XRB8 top and XRB7 bottom round the left
foreach {s xa xb} {-1 -43.5 -41.5} {
    set xo [expr {$s*45.5}]
    W metal1 $xa 3.0 3.6 0.3
    H metal1 3.6 $xa $xo 0.3
    W metal1 $xo 3.6 -3.6 0.3
    H metal1 -3.6 $xo $xb 0.3
    W metal1 $xb -3.6 -3.0 0.3
}

# ---------------- follower gates: straight to their bias R ----------------
foreach {g name rs} [list $g_f1 XRB1 1 $g_f3 XRB2 1 $g_f2 XRB3 -1 $g_f4 XRB4 -1] {
    lassign $g gx gt gb
    if {$rs > 0} { set y0 $gt } else { set y0 $gb }
    set yc [expr {$rs*$ry}]
    set yt [expr {$yc-$rs*2.2}]
    V1 $gx $y0
    W metal2 $gx $y0 $yt
    V1 $gx $yt
    box [fm [expr {$gx-0.175}]] [fm [expr {$yc-3.28}]] [fm [expr {$gx-0.175}]] [fm [expr {$yc-3.28}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 2.4 guard 0
    select cell $name
    move to [fm [expr {$gx-0.175}]] [fm [expr {$yc-3.28}]]
    select clear
}
set xg [lindex $g_f3 0]
set yf [expr {$ry+2.65}]
H metal1  $yf -$xg $xg
H metal1 -$yf -$xg $xg

# ---------------- pins: labels on metal, in the schematic's port order ----------------
set yp [expr {$fy+3.5}]
set pins [list \
    EPH metal2 -$xg $yp     EPL metal2 -$xg -$yp    ENH metal2 $xg $yp    ENL metal2 $xg -$yp \
    TPH metal1 -2.0 0.6     TPL metal1 -35.0 2.2    TNH metal1 -6.0 -0.6  TNL metal1 -35.0 -0.6 \
    VFH metal1 0.0 $yf      VFL metal1 0.0 -$yf     VGH metal1 18.0 0.0   VGL metal1 -45.5 0.0 \
    Z metal2 0.0 -14.0      VDD metal1 0.0 $r1      VSS metal1 0.0 $yv]
set i 0
foreach {p layer x y} $pins {
    incr i
    box [fm [expr {$x-0.05}]] [fm [expr {$y-0.05}]] [fm [expr {$x+0.05}]] [fm [expr {$y+0.05}]]
    label $p c $layer
    port $p make $i
}

# ---------------- pockets file ----------------
set f [open $cell.pockets w]
puts $f "# written by layout/$cell.tcl"
puts $f "# POCKET_NAME BODY_NET PW_AREA_UM2 PW_PERIM_UM DNW_AREA_UM2 DNW_PERIM_UM"
foreach p $pockets { puts $f $p }
close $f

select top cell
save $cell
gds write $cell
quit -noprompt
