* corr_bank: capture bank of OkeStackCorrelator. Drawn: layout/corr_bank.tcl.
* cap_mim_m3_1, top plates (c0) on B and B7, bottom plates (c1) on VSS.
* C_U: 2 x 2 sub-units of w=l=23.57 um (the kit's generator clips w and l at 30 um):
*   4 x 1.1253 pF = 4.5011 pF at tt in ngspice (the kit model signoff loads,
*   2 fF/um2 x (w + 0.15)^2; bench bank_cell at tt on this schematic), against 4.5030 pF of the
*   single 47.3 um unit it replaces (-0.04%). With R_Z + R_S + R_on ~ 0.74 kOhm it sets
*   tau_c = 3.64 ns at tt (sw_cell); 8 C_U = 36 pF (budget 40 pF). Each sub-unit is its own instance so that each
*   takes its own mismatch draw.
* B7 = 7 C_U + a trim unit C_T that makes the long-range total 8x the short-range total with
* B's parasitics included (review finding R2), set on swreset's bank_ratio (quasi-static, .ac at
* 1 MHz; extracted corr_sw and corr_bank, corr_amp at B, corr_top's route estimates) to centre
* it over the three corners and the crossings of docs/crossings.md: C_T = 1.360 pF, one full
* sub-unit (1.1253 pF) and one 10.69 um capacitor (0.2349 pF), 0.156 pF less than the 1.516 pF
* set on the 1e6 V/s ramp, which read c_long low. Its side is set in one place in
* layout/corr_bank.tcl (variable wt) and here (XCT2).
* Spread (swreset through signoff sim at the corners and at build/crossings' crossings, on
* commit 90d3f70 with this trim): 7.946 (ss, 1.71 V, 0 C, res and cap low) to 8.052 (ff,
* 1.89 V, 85 C, high) against 7.92 to 8.08: the cap corner moves the MIMs (+/-12%) but not B's switch and amp parasitics
* (0.22 to 0.24 pF), which the transistors' corner moves. The trim takes the spread as it is.
* The layout's dummies (both plates on VSS) are not in this schematic: LVS drops them.
.subckt corr_bank B B7 VSS
* short range: unit 0 at B, four sub-units
XCU0A B  VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU0B B  VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU0C B  VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU0D B  VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
* long range: units 1 to 7 at B7, four sub-units each
XCU1A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU1B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU1C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU1D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU2A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU2B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU2C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU2D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU3A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU3B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU3C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU3D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU4A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU4B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU4C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU4D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU5A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU5B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU5C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU5D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU6A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU6B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU6C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU6D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU7A B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU7B B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU7C B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCU7D B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
* trim unit C_T = 1.1253 + 0.2349 = 1.3602 pF at tt (kit model); 8 + C_T / C_U = 8.3022
* margin: 14 fF more at B before the low crossing reaches 7.92 (-0.0018 a fF there), 19 fF less
* before the high one reaches 8.08 (-0.0015 a fF)
XCT1  B7 VSS sky130_fd_pr__cap_mim_m3_1 w=23.57 l=23.57
XCT2  B7 VSS sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
.ends corr_bank
