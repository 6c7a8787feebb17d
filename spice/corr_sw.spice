* corr_sw: switches of the capture bank of OkeStackCorrelator.
* Z --R_S-- ns --[window TG: WIN.EN.not(RST)]-- B --[range TG: SEL]-- B7
* R_S = XRSA (Z side) + XRSB (ns side); XRSB bypassed by an NMOS in long range (SEL)
*                         B --[reset NMOS: RST or PD]-- VREF,   B7 --[hold NMOS: not SEL]-- VREF
* The reset holds B at VREF through power-down, so OUT starts near VREF when PD falls.
* The switch NMOS are nfet_01v8_lvt in one deep n-well pocket, p-well (body) at VREF: their
* channels sit near VREF, so no body effect and no junction bias at B. DNW at VDD.
* Logic (NOR2, NAND3, inverters) is standard-threshold: each VDD-to-VSS path has an off device.
* Drawn: layout/corr_sw.tcl. The pocket's junctions (pw2dn VREF-VDD, ps2dn VSS-VDD) touch only
* ports and are in corr_top.spice, not here: Magic extracts no DNW diode, so LVS would find them
* in the schematic only. The pocket's drawn areas are in build/layout/corr_sw.pockets.
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um), one strip per side.
* rs_l: length of R_S (res_generic_po, w = 2 um, 24.8 Ohm/um at tt): 21.4 um = 531 Ohm, set
* when R_Z was taken as 150 Ohm; with the multiplier's own R_Z (178 Ohm at tt) + R_S + R_on
* (29 Ohm) ~ 0.74 kOhm, C_U and the parasitics of B and of the window's far side give tau_c =
* 3.64 / 4.71 / 2.89 ns at tt / ss_cold / ff_hot (sw_cell at commit c7babf4).
* rs_k: XRSA's share of rs_l, the resistor left in the long range's path.
.subckt corr_sw Z B B7 VREF WIN EN RST SEL PD VDD VSS rs_l=21.4 rs_k=0.3
* ---- series resistor R_S, in two parts ----
XRSA Z rsm sky130_fd_pr__res_generic_po w=2 l={rs_l*rs_k}
XRSB rsm ns sky130_fd_pr__res_generic_po w=2 l={rs_l*(1-rs_k)}

* ---- long-range bypass of XRSB: on with SEL ----
* Long range charges 8 C_U current-limited, so this path sets its gain against short range.
* rs_k = 0.3 and W = 10: XRSA + XRSB || R_on = 300 Ohm at tt, 370 at ss_cold, 265 at ff_hot
* (sw_cell, rs_long_ohm); R_on (220 Ohm at tt) follows the corners as long/short asks, which
* the poly alone does not. P-well at VREF; SEL moves only during RST.
XMSN rsm seld ns VREF sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- window transmission gate ns-B ----
* NMOS: R_on ~ 1 / (k' W/L (VDD - VREF - Vt)), estimated 55 Ohm at ss_cold alone (45 Ohm
* measured with the PMOS, swreset at ss_cold). PMOS (lvt, shortest
* L = 0.35) with the same gate area W.L (10.5 um2) cancels the NMOS channel charge at B;
* it adds little conductance at mid-supply.
XMWN ns gn B VREF sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMWP ns gp B VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---- reset switch B-VREF: on with RST or PD ----
* clears 8 C_U (37 pF) with the range gate in series: 50 mV falls to 1.3 uV in RST's 40 ns
* (swreset at ss_cold; budget 40 uV)
XMRN B rstd VREF VREF sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ---- range transmission gate B-B7 and B7 hold ----
XMGN B seld B7 VREF sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMGP B selb B7 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
* B7 held at VREF in short range
XMHN B7 selb VREF VREF sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- window gate: gn = WIN.EN.not(RST or PD), gp = not(gn) ----
* NOR2: rstb = not(RST or PD); series PMOS at twice the old inverter's W, same pull-up
XIR0P rstp PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIR1P rstb RST rstp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIR1N rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR0N rstb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rstd = RST or PD, sized to drive the reset gate (~100 fF)
XIR2P rstd rstb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIR2N rstd rstb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NAND3 (WIN, EN, rstb) -> nd
XND1P nd WIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2P nd EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3P nd rstb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1N nd WIN na VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND2N na EN nb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND3N nb rstb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gn = not(nd): drives the window NMOS gate (~50 fF)
XIG1P gn nd VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIG1N gn nd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gp = not(gn): drives the window PMOS gate (~120 fF)
XIG2P gp gn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIG2N gp gn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- range gate drive: selb = not(SEL), seld = SEL ----
XIS1P selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIS1N selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIS2P seld selb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIS2N seld selb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends corr_sw
