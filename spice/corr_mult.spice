* corr_mult: current-reused stacked four-quadrant multiplier (architecture sections 3 and 4)
*
* Four sub-circuits, each a source follower (saturated, gate = echo) in series with a triode
* core (gate = template). I1, I3 sit between VDD and Z, I2, I4 between Z and VSS, so
*   I_Z = (I1 + I3) - (I2 + I4) = 4 K v1 v2, flowing INTO Z for in-phase inputs.
* Pairing: I1 EPH/TPH, I3 ENH/TNH (upper); I2 EPL/TNL, I4 ENL/TPL (lower).
* Every NMOS sits in its own deep n-well pocket, body tied to its own source, DNW at VDD.
* The gate ports are the gate nodes: each has a res_high_po bias resistor to its bias line, and
* the MIM couplings of corr_term drive them directly.
*
* Sizes (lvt, 4 um fingers, L = 0.15 um, the fingers of the replicas in corr_bias):
* - triode cores w=32 nf=8: W.L = 4.8 um2 (>= 2 um2 for V_T matching); K = mu Cox W/L sets
*   G_Z = 2 g_f K (V_ov - V_DS0); multam tt read G_Z = 5.75 mS (R_Z = 174 ohm).
* - followers w=32 nf=8: same finger as the core and as the replica. 4 um fingers rather than
*   2 um: a smaller pocket on A1..B4 (docs/attempts/mult_gain.md, fifth try).
* - corr_bias copies each device at 1/8 (replica follower w=4 nf=1, core 2 x 2 units w=4 nf=1)
*   at 20 uA: 0.19 mA a sub-circuit, 0.37 mA from VDD (multam tt). Its R_D puts the follower
*   gate 10 uA x R_D (68 mV at tt) under the core gate, so V_ov - V_DS0 stays near 0.1 V;
*   multam read V_DS0 = 42 / 33 / 59 mV at tt / ss_cold / ff_hot.
* - bias resistors 3.1 kohm (res_high_po w=0.35 l=2.4): with C_C = 2 pF the gate corner is
*   26 MHz, far below the pulse's 4.09 GHz lower edge; tau = 6 ns. At 4.35 GHz the resistor
*   shunts the gate by 12 fF of quadrature admittance next to the 2 pF coupling.
* Junction areas: a rough estimate; the extraction gives each finger's own.
* Drawn (layout/corr_mult.tcl): each triode core as two halves w=16 nf=4 on diagonals of a
* 2 x 4 common-centroid array, each half, each follower and each dummy in its own DNW pocket;
* LVS merges the halves' parallel fingers into the single devices below.
* Deep n-well junctions: Magic extracts no pw2dn/ps2dn diode, so none is written here. Those on
* ports (Z, VSS pockets to VDD, every DNW to the substrate) are in corr_top.spice; those on the
* follower sources A1, A3, B2, B4 are in the project's own extraction. Drawn pockets
* (build/layout/corr_mult.pockets): core halves p-well 21.9 um2 / 19.4 um, DNW 46.1 um2 /
* 27.6 um; followers p-well 33.6 um2 / 23.2 um, DNW 61.8 um2 / 31.5 um.

* Triode margin (own rows triode_i1 .. i4, bench multam): at the template's peaks every core
* leaves triode by a few mV (least V_DSAT - |V_DS| -1 to -14 mV over the corners, multam). The
* bar is -20 mV: the gain per volt of template then falls smoothly with the template's amplitude
* (multam at ss_cold with 80, 100, 120 and 140 mV templates: 8.77, 8.25, 7.70, 7.15 /V, the
* cores at +3, -10, -20, -29 mV), with no step where a core saturates, and the model fits that
* compression from runs at the stated amplitudes. Deeper than -20 mV the cores sit where the
* model has no fit and only bias or V_T drift would take them.
.subckt corr_mult EPH EPL ENH ENL TPH TPL TNH TNL VFH VFL VGH VGL Z VDD VSS

* ---- upper half (VDD to Z): I1 and I3 ----
* I1: follower EPH, core TPH
XMF1 VDD EPH A1 A1 sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
XMT1 A1 TPH Z Z sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
* I3: follower ENH, core TNH
XMF3 VDD ENH A3 A3 sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
XMT3 A3 TNH Z Z sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18

* ---- lower half (Z to VSS): I2 and I4 ----
* I2: follower EPL, core TNL
XMF2 Z EPL B2 B2 sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
XMT2 B2 TNL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
* I4: follower ENL, core TPL
XMF4 Z ENL B4 B4 sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18
XMT4 B4 TPL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 nf=8 l=0.15 ad=9 as=9 pd=18 ps=18

* ---- gate bias resistors, 3.1 kohm each, body on VSS ----
XRB1 EPH VFH VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB2 ENH VFH VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB3 EPL VFL VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB4 ENL VFL VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB5 TPH VGH VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB6 TNH VGH VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB7 TPL VGL VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRB8 TNL VGL VSS sky130_fd_pr__res_high_po w=0.35 l=2.4

.ends corr_mult
