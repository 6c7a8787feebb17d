# corr_bank: capture bank (schematic spice/corr_bank.spice). Ports: B B7 VSS.
# cap_mim_m3_1 sub-units, top plates (metal4, c0) on B and B7, bottom plates (metal3, c1) on VSS.
#   C_U = 2 x 2 sub-units of w=l=23.57 um (the generator clips at 30 um): 4.5011 pF at tt in
#   ngspice, against 4.5030 pF of the single 47.3 um unit they replace.
#   C_T = the trim unit at B7: one full sub-unit and one capacitor of side wt (below).
# Plan: a 6 x 6 array of sub-units (a 3 x 3 array of units), B's unit in the middle, B7's seven
# units around it, and in the top-right unit's place C_T (its two lower sub-unit slots: a full
# sub-unit at the inner corner, the partial one beside it) with two dummy sub-units. Around the array a ring of dummies of the same pitch and spacing, 4 um deep (the
# nearest neighbour of every edge sub-unit is a capacitor edge at the array's spacing, as inside
# the array, at a fraction of the area of full-size dummies). Every dummy has both plates on VSS,
# which LVS drops.
# Columns alternate in orientation (mirrored, as drawn, ...), so that neighbouring columns face
# each other with top plates, joined across by metal4, or with their bottom-plate contact strips
# (VSS), joined underneath by metal3. Rows are 1.6 um apart; metal4 lines run in the row gaps:
#   - between rows 2 and 3: B from the four B top plates out to the left edge, and B7 from the
#     right-hand units out to the right edge;
#   - between rows 0 and 1, and rows 4 and 5: B7 buses; B7 top plates elsewhere join across the
#     gaps by short metal4 straps. No B7 line runs beside B's unit.
# VSS: the two dummy rows of the ring are one metal3 bus each, the strip gaps join the columns
# to them, and a p-tap under the lower-left corner dummy ties the substrate to VSS.

# a fresh cell: the view saved by a previous run (in build/layout, the working folder) is not read
file delete -force corr_bank.mag
load corr_bank -force
box values 0 0 0 0

# C_T's partial capacitor: side wt (um), the one place that sets it; spice/corr_bank.spice
# carries the same w and l (XCT2). In its slot it sits against the slot's contact strip and top
# edge: at most the sub-unit side wu (23.57 um). Sized from the extracted parasitics at B
# (review finding R2; spice/corr_bank.spice has the figures).
set wt 10.69

set wu 23.57                  ;# sub-unit side (um)
set wd 4.0                    ;# depth of the ring's dummies (um)
set gs 1.2                    ;# metal3 gap between facing contact strips (x)
set gp 1.2                    ;# metal3 gap between facing top plates (x)
set gr 1.6                    ;# metal3 gap between rows (y): room for a 0.6 um metal4 line
set W  [expr {$wu + 1.86}]    ;# generator's box: metal3 plate plus contact strip, x
set H  [expr {$wu + 0.40}]    ;# generator's box: metal3 plate, y
set Wd [expr {$wd + 1.86}]
set Hd [expr {$wd + 0.40}]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place one capacitor with its generator box's lower-left corner at (x, y); mirror 1 puts the
# contact strip on the left. Returns the top plate's metal4 rectangle {x0 y0 x1 y1}.
proc cap {name x y w l mirror} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set bw [expr {$w + 1.86}]
    if {$mirror} {
        select cell $name
        sideways
        select clear
        return [list [expr {$x + $bw - $w - 0.005}] [expr {$y + 0.395}] \
                     [expr {$x + $bw - 0.395}] [expr {$y + $l + 0.005}]]
    }
    return [list [expr {$x + 0.395}] [expr {$y + 0.395}] \
                 [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]]
}

# Tie a dummy's top plate to its own contact strip (VSS) with metal4.
proc tie {tp x w mirror} {
    lassign $tp x0 y0 x1 y1
    set bw [expr {$w + 1.86}]
    if {$mirror} {
        rect metal4 [expr {$x + 0.02}] [expr {$y0 + 0.6}] [expr {$x0 + 1.0}] [expr {$y1 - 0.6}]
    } else {
        rect metal4 [expr {$x1 - 1.0}] [expr {$y0 + 0.6}] [expr {$x + $bw - 0.02}] [expr {$y1 - 0.6}]
    }
}

# ---- column and row origins ----
# ring column L (as drawn, strip right), c0..c5 (c0, c2, c4 mirrored), ring column R (mirrored)
set xL 0.0
set xc(0) [expr {$Wd + $gs}]
for {set c 1} {$c < 6} {incr c} {
    set gap [expr {($c % 2) ? $gp : $gs}]
    set xc($c) [expr {$xc([expr {$c - 1}]) + $W + $gap}]
}
set xR [expr {$xc(5) + $W + $gs}]
set xmax [expr {$xR + $Wd}]
set yB 0.0
set yr(0) [expr {$Hd + $gr}]
for {set r 1} {$r < 6} {incr r} {
    set yr($r) [expr {$yr([expr {$r - 1}]) + $H + $gr}]
}
set yT [expr {$yr(5) + $H + $gr}]
set ymax [expr {$yT + $Hd}]
# metal4 line in the gap above row r: y from the plate edge + 0.5 to + 1.1
proc line_y {r} {
    global yr H
    return [list [expr {$yr($r) + $H + 0.5}] [expr {$yr($r) + $H + 1.1}]]
}

# ---- sub-unit roles: B (unit 0), B7 units 1..7, C_T, D (dummy) ----
# unit index of each 2 x 2 block (bx, by) of the 6 x 6 array; 8 is C_T's block
set unit_of {{1 2 3} {4 0 5} {6 7 8}}
set sub {A B C D}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set u [lindex $unit_of [expr {$r / 2}] [expr {$c / 2}]]
        set m [expr {($c % 2) == 0}]
        if {$u == 8} {
            if {$c == 4 && $r == 4} {
                # C_T's full sub-unit at the inner corner
                set tp($c,$r) [cap XCT1 $xc($c) $yr($r) $wu $wu $m]
                set role($c,$r) B7
            } elseif {$c == 5 && $r == 4} {
                # C_T's partial capacitor: its box's right side (the contact strip) on the slot's,
                # its top on the slot's top, so the strip gap's metal3 and the B7 line reach it
                set off [expr {$wu - $wt}]
                set tp($c,$r) [cap XCT2 [expr {$xc($c) + $off}] [expr {$yr($r) + $off}] $wt $wt $m]
                set role($c,$r) B7
            } else {
                set tp($c,$r) [cap XDA${c}${r} $xc($c) $yr($r) $wu $wu $m]
                tie $tp($c,$r) $xc($c) $wu $m
                set role($c,$r) D
            }
        } else {
            set k [lindex $sub [expr {($r % 2) * 2 + ($c % 2)}]]
            set tp($c,$r) [cap XCU${u}${k} $xc($c) $yr($r) $wu $wu $m]
            set role($c,$r) [expr {$u == 0 ? "B" : "B7"}]
        }
    }
}

# ---- ring of dummies, 4 um deep ----
for {set r 0} {$r < 6} {incr r} {
    tie [cap XDL$r $xL $yr($r) $wd $wu 0] $xL $wd 0
    tie [cap XDR$r $xR $yr($r) $wd $wu 1] $xR $wd 1
}
for {set c 0} {$c < 6} {incr c} {
    set m [expr {($c % 2) == 0}]
    tie [cap XDB$c $xc($c) $yB $wu $wd $m] $xc($c) $wu $m
    tie [cap XDT$c $xc($c) $yT $wu $wd $m] $xc($c) $wu $m
}
tie [cap XDBL $xL $yB $wd $wd 0] $xL $wd 0
tie [cap XDTL $xL $yT $wd $wd 0] $xL $wd 0
tie [cap XDBR $xR $yB $wd $wd 1] $xR $wd 1
tie [cap XDTR $xR $yT $wd $wd 1] $xR $wd 1

# ---- VSS: bottom plates joined in metal3 ----
# the ring's dummy rows: one metal3 bus each, across the column gaps
rect metal3 0 $yB $xmax $Hd
rect metal3 0 $yT $xmax $ymax
# strip gaps (ring L | c0, c1 | c2, c3 | c4, c5 | ring R): metal3 from bus to bus
foreach {xa xb} [list $Wd $xc(0) \
        [expr {$xc(1) + $W}] $xc(2) [expr {$xc(3) + $W}] $xc(4) [expr {$xc(5) + $W}] $xR] {
    rect metal3 [expr {$xa - 0.2}] 0 [expr {$xb + 0.2}] $ymax
}

# ---- B: the four top plates into the line between rows 2 and 3, out to the left edge ----
lassign [line_y 2] ly0 ly1
rect metal4 0 $ly0 [lindex $tp(3,2) 2] $ly1
foreach c {2 3} {
    lassign $tp($c,2) x0 y0 x1 y1
    rect metal4 [expr {$x0 + 2.0}] [expr {$y1 - 0.5}] [expr {$x1 - 2.0}] $ly1
    lassign $tp($c,3) x0 y0 x1 y1
    rect metal4 [expr {$x0 + 2.0}] $ly0 [expr {$x1 - 2.0}] [expr {$y0 + 0.5}]
}
# B's plates face each other across the plate gap (c2 | c3): joined in metal4 too
foreach r {2 3} {
    rect metal4 [expr {[lindex $tp(2,$r) 2] - 0.5}] [expr {[lindex $tp(2,$r) 1] + 2.0}] \
                [expr {[lindex $tp(3,$r) 0] + 0.5}] [expr {[lindex $tp(2,$r) 3] - 2.0}]
}

# ---- B7 ----
# line between rows 2 and 3, right part: c4, c5 to the right edge
rect metal4 [lindex $tp(4,2) 0] $ly0 $xmax $ly1
# buses between rows 0 and 1 (all columns) and rows 4 and 5 (c0 to C_T's partial capacitor)
lassign [line_y 0] b0 b1
rect metal4 [lindex $tp(0,0) 0] $b0 [lindex $tp(5,0) 2] $b1
lassign [line_y 4] t0 t1
rect metal4 [lindex $tp(0,4) 0] $t0 [expr {[lindex $tp(5,4) 2] - 2.0}] $t1
# a top plate into the line above (up 1) or below (up 0) it
proc to_line {tp up ly} {
    lassign $tp x0 y0 x1 y1
    lassign $ly l0 l1
    if {$up} {
        rect metal4 [expr {$x0 + 2.0}] [expr {$y1 - 0.5}] [expr {$x1 - 2.0}] $l1
    } else {
        rect metal4 [expr {$x0 + 2.0}] $l0 [expr {$x1 - 2.0}] [expr {$y0 + 0.5}]
    }
}
for {set c 0} {$c < 6} {incr c} {
    to_line $tp($c,0) 1 [line_y 0]
    to_line $tp($c,1) 0 [line_y 0]
}
foreach c {4 5} {
    to_line $tp($c,2) 1 [line_y 2]
    to_line $tp($c,3) 0 [line_y 2]
}
foreach c {0 1 2 3 4 5} {
    to_line $tp($c,4) 1 [line_y 4]
}
foreach c {0 1 2 3} {
    to_line $tp($c,5) 0 [line_y 4]
}
# straps across a gap between two B7 top plates (c, r) and (c, r+1)
foreach {c r} {0 1  1 1  4 1  5 1  0 3  1 3  4 3} {
    lassign $tp($c,$r) x0 y0 x1 y1
    lassign $tp($c,[expr {$r + 1}]) u0 v0 u1 v1
    rect metal4 [expr {max($x0, $u0) + 2.0}] [expr {$y1 - 0.5}] [expr {min($x1, $u1) - 2.0}] [expr {$v0 + 0.5}]
}

# ---- substrate tie under the lower-left corner dummy ----
# p-tap (licon), li, mcon, metal1, via1, metal2 side by side; via2 up to the metal3 bus in the
# strip gap (ring L | c0), clear of the capacitors
rect psubdiff     0.4 0.8 1.6 3.6
rect psubdiffcont 0.5 0.9 1.5 3.5
rect locali       0.4 0.8 2.9 3.6
rect mcon         1.9 1.0 2.8 3.4
rect metal1       1.8 0.8 4.3 3.6
rect via1         3.2 1.0 4.2 3.4
rect metal2       3.1 0.8 [expr {$Wd + 1.2}] 3.6
rect via2         [expr {$Wd + 0.1}] 1.0 [expr {$Wd + 1.1}] 3.4

# ---- ports, in the order of the schematic's .subckt line ----
box values 0um ${ly0}um 3.0um ${ly1}um
label B c metal4
port make 1
box values [expr {$xmax - 3.0}]um ${ly0}um ${xmax}um ${ly1}um
label B7 c metal4
port make 2
box values [expr {$xmax / 2.0 - 1.5}]um 1.0um [expr {$xmax / 2.0 + 1.5}]um 3.0um
label VSS c metal3
port make 3

select top cell
save corr_bank
gds write corr_bank
quit -noprompt
