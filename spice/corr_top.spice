* corr_top: OkeStackCorrelator, the pulse correlator IP (architecture sections 1 to 3).
*
* ECHO_P/N and TMPL_P/N are terminated in 50 ohm and MIM-coupled (corr_term) to the gates of
* the stacked multiplier (corr_mult), whose product current leaves at Z; while WIN.EN is high the
* window switch (corr_sw) joins Z through R_S to the bank node B (corr_bank: C_U at B, 7 C_U at
* B7 joined in long range); corr_amp reads B: OUT = VREF + 4 (V_B - VREF). corr_bias makes the
* multiplier's gate biases and the amp's bias current from IREF. The sequencer (rtl/corr_seq.sv)
* runs in ngspice's d_cosim (Icarus) between bridges set as architecture section 3 says:
* adc_bridge with one threshold at vdd/2 (no unknown band, which Verilog would count as a second
* edge: review finding R4), dac_bridge 0 / vdd with unknown driven low and 100 ps edges, every
* delay set. The deck defines the d_cosim model corr_seq_vlog, since it names the compiled
* object's path:
*   .model corr_seq_vlog d_cosim simulation="ivlng" delay=200p sim_args=["<root>/build/rtl/corr_seq_cosim.vvp"]
* Only leaf cells are listed in signoff's library; this file holds corr_top alone.
*
* Capacitors named CW* are wire-load ESTIMATES of the routes between cells, not extracted: the
* drawn cells (corr_term, corr_mult, corr_sw, corr_bank) bring their own wiring, MIM bottom plates
* and junctions in their extracted netlists; the routes that join them are not drawn yet.
* Capacitors named CJ* are the deep n-well junctions of the drawn pockets whose p-well is a port
* of its cell (Z, VREF, VSS): Magic extracts each pocket as overlap capacitance only (p-well to
* DNW 120 aF/um2; DNW area 120 aF/um2), so each CJ* is the kit diode's capacitance less that,
* from the drawn areas and perimeters (build/layout/CELL.pockets, written by layout/CELL.tcl):
*   pw2dn at 0.9 V reverse: 0.279 fF/um2 + 0.297 fF/um (kit diode .ac at tt)
*   ps2dn at 1.8 V reverse: 0.0376 fF/um2 + 0.608 fF/um
* The pockets on inner nodes (corr_mult's A1, A3, B2, B4) are in corr_mult's own extraction
* (make extract, layout/pex.py).

.subckt corr_top VDD VSS ECHO_P ECHO_N TMPL_P TMPL_N VREF IREF RST WIN CLK RANGE PD OUT DONE

* ---- input terminations: pin -> upper gate (GH), lower gate (GL) ----
XTEP ECHO_P EPH EPL VSS corr_term
XTEN ECHO_N ENH ENL VSS corr_term
XTTP TMPL_P TPH TPL VSS corr_term
XTTN TMPL_N TNH TNL VSS corr_term

* ---- multiplier, biases ----
XMULT EPH EPL ENH ENL TPH TPL TNH TNL VFH VFL VGH VGL Z VDD VSS corr_mult
XBIAS IREF PD VREF VFH VFL VGH VGL IBA VDD VSS corr_bias

* ---- window, reset and range switches; bank; readout amplifier ----
XSW Z B B7 VREF WIN EN RST SEL PD VDD VSS corr_sw
XBANK B B7 VSS corr_bank
XAMP B OUT VREF IBA PD VDD VSS corr_amp

* ---- sequencer: corr_seq_cosim takes {PD, RANGE, RST, CLK} and gives {DONE, SEL, EN} ----
AIN [PD RANGE RST CLK] [pd_d rng_d rst_d clk_d] corr_seq_adc
.model corr_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ASEQ [pd_d rng_d rst_d clk_d] [done_d sel_d en_d] corr_seq_vlog
AOUT [done_d sel_d en_d] [DONE SEL EN] corr_seq_dac
.model corr_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p

* ---- wire-load estimates of the routes between cells (not extracted) ----
* each input pin: its route to corr_term (the MIM bottom plates are in corr_term's extraction)
CWEP ECHO_P VSS 10f   $ estimate: route
CWEN ECHO_N VSS 10f   $ estimate: route
CWTP TMPL_P VSS 10f   $ estimate: route
CWTN TMPL_N VSS 10f   $ estimate: route
* each multiplier gate: corr_term's MIM top plate to corr_mult's gate port, a short run
CWG1 EPH VSS 3f       $ estimate
CWG2 EPL VSS 3f       $ estimate
CWG3 ENH VSS 3f       $ estimate
CWG4 ENL VSS 3f       $ estimate
CWG5 TPH VSS 3f       $ estimate
CWG6 TPL VSS 3f       $ estimate
CWG7 TNH VSS 3f       $ estimate
CWG8 TNL VSS 3f       $ estimate
CWZ  Z  VSS 10f       $ estimate: Z from the multiplier to the switch
CWB  B  VSS 20f       $ estimate: B from the switch to the bank and the amp
CWB7 B7 VSS 10f       $ estimate: B7 from the switch to the bank
CWO  OUT VSS 10f      $ estimate: OUT route

* ---- deep n-well junctions of pockets on ports, kit less Magic (estimates, see the header) ----
* corr_mult: the four core-half pockets of XMT1 and XMT3 (body Z), p-well 21.90 um2, 19.38 um each
CJZ  Z  VDD 37.0f     $ estimate: 4 x (0.159 x 21.90 + 0.297 x 19.38) fF
* corr_mult: pw2dn of its VSS pockets (XMT2, XMT4 halves, eight dummies) and ps2dn of all twenty
CJMS VSS VDD 391f     $ estimate: 123 fF pw2dn + 268 fF ps2dn
* corr_sw: the switch pocket, p-well (body) at VREF, 220.70 um2, 70.74 um; DNW 493.21 um2, 92.30 um
CJSR VREF VDD 56.1f   $ estimate: 0.159 x 220.70 + 0.297 x 70.74 fF
CJSS VSS VDD 15.5f    $ estimate: ps2dn 0.0376 x 493.21 + 0.608 x 92.30 less 0.120 x 493.21 fF

.ends corr_top
