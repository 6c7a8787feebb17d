* corr_term: 50 ohm input termination and MIM coupling of one RF pin to one upper and one
* lower multiplier gate (architecture section 3). Drawn: layout/corr_term.tcl.
* - R_T: res_generic_po w=4 l=4.1, about 50 ohm at tt (w=4 l=4 read 48.9 ohm in a tt .op).
*   Wide poly: the pin carries 0 V DC, so the width is for tolerance and current, not bias.
* - C_C: two cap_mim_m3_1 w=l=22.23 um in parallel a side (the kit's generator clips w and l at
*   30 um): 2 x 1.0017 pF = 2.0035 pF at tt in ngspice (the kit model signoff loads,
*   2 fF/um2 x (w + 0.15)^2; ac at 1 MHz with signoff's tt header), against 2.0034 pF of the
*   single 31.5 um capacitor they replace; 36x the triode gate load of
*   corr_mult (about 55 fF) for a coupling of 0.97 or better. Bottom plates (c1) on PIN, top
*   plates (c0) on the gate, so the gate node sees no plate-to-substrate capacitance.
* The kit's MIM model has no bottom-plate parasitic: the extraction of the drawn cell carries
* it (metal3 to substrate on PIN).

.subckt corr_term PIN GH GL VSS
XRT PIN VSS sky130_fd_pr__res_generic_po w=4 l=4.1
* coupling to the upper gate: two equal sub-units
XCH1 GH PIN sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
XCH2 GH PIN sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
* coupling to the lower gate: two equal sub-units
XCL1 GL PIN sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
XCL2 GL PIN sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
.ends corr_term
