# corr_term: 50 ohm termination and MIM coupling of one RF pin (schematic spice/corr_term.spice).
# Ports: PIN GH GL VSS.
#   R_T  res_generic_po w=4 l=4.1 (about 50 ohm), PIN to VSS, in the generator's p-tap guard ring,
#        which is the cell's substrate tie (VSS).
#   C_C  two per side (PIN-GH, PIN-GL), cap_mim_m3_1 w=l=22.23 um each (the generator clips at
#        30 um): two in parallel give 2.0035 pF in ngspice at tt against 2.0034 pF of the
#        single 31.5 um capacitor they replace. Bottom plates (metal3, c1) on PIN, top plates (metal4, c0)
#        on GH (left column) and GL (right column, mirrored).
# Plan (um, origin at the lower-left of the capacitor array):
#   the four bottom plates abut in a 2 x 2 block; the two columns face each other with their
#   bottom-plate contact strips, which merge into one metal4 PIN spine down the middle; PIN leaves
#   the block on a short metal3 stub straight down to R_T's upper end. GH and GL are the metal4
#   straps joining the two top plates of each column, running out to the left and right edges.
#   Little metal on PIN beyond the bottom plates: they are its largest shunt.

# a fresh cell: the view saved by a previous run (in build/layout, the working folder) is not read
file delete -force corr_term.mag
load corr_term -force
box values 0 0 0 0

# capacitor sub-unit side (um), and what the generator draws around it
set wc 22.23
set W  [expr {$wc + 1.86}]   ;# metal3 plate plus bottom-plate contact strip, x
set H  [expr {$wc + 0.40}]   ;# metal3 plate, y
set g  1.2                   ;# row gap between bottom plates (capm spacing 1.6)

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# ---- C_C: GH column (left, as drawn) and GL column (right, mirrored) ----
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCH1 w $wc l $wc
box values 0um [expr {$H + $g}]um 0um [expr {$H + $g}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCH2 w $wc l $wc
box values ${W}um 0um ${W}um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCL1 w $wc l $wc
select cell XCL1
sideways
box values ${W}um [expr {$H + $g}]um ${W}um [expr {$H + $g}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCL2 w $wc l $wc
select cell XCL2
sideways
select clear

set ytop [expr {2*$H + $g}]
# PIN spine: the two contact strips (x W-0.5..W-0.02 and W+0.02..W+0.5) merged, across the gap
rect metal4 [expr {$W - 0.50}] 0.06 [expr {$W + 0.50}] [expr {$ytop - 0.06}]
# bottom plates of the two rows joined under the spine
rect metal3 [expr {$W - 2.0}] [expr {$H - 0.1}] [expr {$W + 2.0}] [expr {$H + $g + 0.1}]

# GH: strap between the two left top plates (x 0.395..wc+0.005), out to the left edge
rect metal4 0 [expr {$H - 1.0}] 6.0 [expr {$H + $g + 1.0}]
# GL: likewise on the right (mirrored top plates end at 2W-0.395)
rect metal4 [expr {2*$W - 6.0}] [expr {$H - 1.0}] [expr {2*$W}] [expr {$H + $g + 1.0}]

# ---- R_T under the spine: body vertical, upper end PIN, lower end VSS ----
set yc -6.5
# the generator's box is its FIXED_BBOX (x +/-2.565, y +/-4.765 about the body's centre)
box values [expr {$W - 2.565}]um [expr {$yc - 4.765}]um [expr {$W - 2.565}]um [expr {$yc - 4.765}]um
magic::gencell sky130::sky130_fd_pr__res_generic_po XRT w 4 l 4.1
select clear

# PIN: metal3 stub from the bottom plates down to via2 / via1 on R_T's upper contact
# (upper contact metal1: x W-1.98..W+1.98, y yc+2.105..yc+4.15)
rect metal3 $W [expr {$yc + 2.2}] [expr {$W + 1.95}] 0.3
rect metal2 [expr {$W - 1.95}] [expr {$yc + 2.2}] [expr {$W + 1.95}] [expr {$yc + 4.05}]
rect via2   [expr {$W + 0.15}] [expr {$yc + 2.3}] [expr {$W + 1.80}] [expr {$yc + 3.95}]
rect metal1 [expr {$W - 1.95}] [expr {$yc + 2.2}] [expr {$W + 1.95}] [expr {$yc + 4.05}]
rect via1   [expr {$W - 1.80}] [expr {$yc + 2.3}] [expr {$W - 0.15}] [expr {$yc + 3.95}]

# VSS: R_T's lower contact tied in local interconnect to the guard ring's lower side (the
# substrate tie), and metal1 out below the ring
rect locali [expr {$W - 1.0}] [expr {$yc - 4.85}] [expr {$W + 1.0}] [expr {$yc - 4.0}]
rect metal1 [expr {$W - 1.95}] [expr {$yc - 6.2}] [expr {$W + 1.95}] [expr {$yc - 2.2}]

# ---- ports, in the order of the schematic's .subckt line ----
box values ${W}um -1.5um [expr {$W + 1.95}]um -0.5um
label PIN c metal3
port make 1
box values 0um [expr {$H - 1.0}]um 6.0um [expr {$H + $g + 1.0}]um
label GH c metal4
port make 2
box values [expr {2*$W - 6.0}]um [expr {$H - 1.0}]um [expr {2*$W}]um [expr {$H + $g + 1.0}]um
label GL c metal4
port make 3
box values [expr {$W - 1.95}]um [expr {$yc - 6.2}]um [expr {$W + 1.95}]um [expr {$yc - 5.2}]um
label VSS c metal1
port make 4

select top cell
save corr_term
gds write corr_term
quit -noprompt
