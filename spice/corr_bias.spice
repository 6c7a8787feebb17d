* corr_bias: bias of the multiplier's gates and of corr_amp (architecture section 3)
*
* IREF (10 uA into the pin) feeds an NMOS diode; mirrors copy it. Replicas of the multiplier's
* sub-circuits (same 4 um lvt fingers, 1/8 of each device) set the gate biases, so V_ov, V_DS0
* and the stack current track process and temperature. Each of the four bias lines is driven by
* a low-impedance follower stage of its own, held to its replica by a slow loop, so the
* lines settle fast under the 4 pF of MIM coupling that hangs on each one behind corr_mult's
* 3.1 kohm gate resistors (architecture budget: 1e-3 within 100 ns of PD falling at ss_cold).
*
* Lower half (VGL, VFL), NMOS source followers with a PMOS shunt (super source followers):
* - replica: 20 uA from the PMOS mirror into GLR; from GLR, R_D / 2 (3.4 kohm) to FLR, the
*   follower copy (diode) at FLR, the core copy with its gates on GLR.
* - VGL: lvt follower MSG (5 uA, gate P, body = source in its own pocket) onto the line. Its
*   drain X is fed 5 uA and drives the PMOS shunt MHG onto VGL: a fall of VGL pulls X down and
*   MHG up, so the line sees 1/(gm gm r), and MHG sources what the gates draw on wake-up.
*   An OTA (lvt pair, 5 uA) sets P so that VGL = GLR; P carries a MIM behind a resistor (the
*   loop's dominant pole and a zero; without a capacitor the loop oscillated at tt).
* - VFL: the same stage from P with 2 R_D (13.6 kohm) between the follower's source and the
*   line, carrying its 5 uA: VFL = VGL - 5 uA x 2 R_D = VGL - 10 uA x R_D, as FLR is to GLR.
* - R_D sets the core's V_ov - V_DS0 = (V_GS,f - V_T) + 10 uA R_D: 6.8 kohm gave 103 mV and
*   A_m 7.91 /V (multam tt, first cut); 8.5 kohm gave A_m 7.28 /V. A lower R_D, and the
*   currents at 0.8, gained A_m on the drawn multiplier but tripled the template feedthrough's
*   spread over mismatch (docs/attempts/mult_gain.md).
* Upper half (VGH, VFH), PMOS flipped voltage followers (FVF) from one gate node Q:
* - replica: the FVF copy drives FHR, the follower copy (diode) at FHR, the core copy with its
*   gates on the VGH line, 20 uA sunk at XR. An OTA holds XR at VREF through Q, so the upper
*   replica is the lower one shifted by VREF: V_GH - V_GL = V_FH - V_FL = VREF sets V_Z0 = VREF
*   by symmetry. VREF drives only the OTA's gate.
* - VFH: the same FVF from Q: VFH = Q + V_SG(5 uA) = FHR.
* - VGH: the FVF with 2 R_D between the line and its follower: VGH = FHR + 5 uA x 2 R_D.
*   The shunt PMOS may run in triode: at ss_cold VGH sits within some tens of mV of VDD.
* - IBA: 10 uA sourced out of the pin from VDD by a PMOS.
* PD (1 = power down) pulls IREF's node, the four lines, P, Q and FHR to VSS, the PMOS mirror
* gate NP to VDD; the upper shunts and the lower OTA hang from VDDH, a PMOS switch that PD
* opens; the lower shunt
* gates X are pulled to VDD, and a series lvt switch (gate PDB) stacks a second off device
* under each lower follower. Every VDD-to-VSS path holds an off standard-threshold device or
* a stack of two off devices; the multiplier's stack holds four off lvt devices.
* Branch currents from VDD at tt (iref 10 uA): NP 10, IBA 10, lower replica 20, lower lines
* 2 x (5 + 5), lower OTA 5, upper replica 20 + 5, upper lines 2 x 5, upper OTA 5; with IREF
* the block takes 112.3 uA (multam tt, commit 40aaea0; budget 100 uA, missed), 98.6 uA at
* ss_cold and 126.8 uA at ff_hot: the replicas run at twice the current of their 2 um copies.
* Wake-up (biaswake): the four lines within 1e-3 at 177 ns at ss_cold (MISSES the 100 ns
* budget; the loops' compensation for their margin, docs/failures.md 18, 28 and 44).
* Matching (template feedthrough, bench multft): the two halves' V_GF set V_DS0 of their cores,
* and the capture reads their difference. .op sensitivities on multft's circuit at tt, per sigma
* of each device's V_T: VGH - VFH moved 10.8 mV for XNQG (its 5 uA crosses 2 R_D) and 6.6 mV
* for XNQF (it sets V_SG of M1F), each one w=1 l=0.5 unit; every other device 3.3 mV or less.
* XNQR, XNQF and XNQG are now four units of the reference's finger each (2 x 2), halving
* their sigma(V_T). multft, 30 samples at tt: mean -0.86%, sigma 2.99% before; mean +0.06%,
* sigma 3.38% after (within the spread of a 30-sample sigma; V_Z0 - VREF 15.1 -> 10.4 mV tt,
* 48.5 -> 34.3 mV ff_hot, multam).

* The block is corr_bias_core with the sense inputs of its two OTAs brought out (VGLS, the lower
* OTA's input from VGL; XRS, the upper OTA's input from the replica node XR); corr_bias closes
* both loops, and the biasloop bench breaks each there (review finding L2), as amploop breaks the
* amplifier at INN, without changing the operating point.
* Headroom (bench multam): VGH = VREF + VGL sits 57 mV under VDD at ss_cold, so VGH's shunt
* PMOS XM2G runs in weak inversion with 50 mV across it, in triode by BSIM's V_DSAT. The own rows
* hold the loops' errors (XR - VREF, VGL - GLR) within 15 mV: with their drivers working they
* read under 10 mV at every corner (finite OTA gain and systematic offset). Starved of
* headroom the loops break: multam at ss_cold with VDD at 1.65 and 1.60 V (VREF kept) put VGH
* 9 and 5 mV under VDD and read -2.7 and -25.6 mV upper, -24.8 and -67.1 mV lower. 15 mV is a
* seventh of the cores' 100 mV of V_ov - V_DS0.
.subckt corr_bias IREF PD VREF VFH VFL VGH VGL IBA VDD VSS
Xcore IREF PD VREF VFH VFL VGH VGL IBA VDD VSS VGL XR XR corr_bias_core
.ends corr_bias

.subckt corr_bias_core IREF PD VREF VFH VFL VGH VGL IBA VDD VSS VGLS XR XRS

* ---- power-down inverter ----
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- reference: NMOS diode takes IREF; W/L = 4, V_ov near 0.15 V; small gates (4 x 1 um2
* of unit area on IREF's node) so that IREF charges the node in a few ns on wake-up ----
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58
XMNPD IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS to PMOS mirror, 10 uA
XMN1 NP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58
XMP0 NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=16.6
XMPPD NP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBA: 10 uA out of the pin
XMPI IBA NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=16.6

* ---- lower replica: 20 uA into GLR, R_D, follower copy (diode), core copy (gates on GLR) ----
* 1/8 of each multiplier device in its 4 um finger: twice NP's 10 uA, two units of its mirror
XMPB1 GLR NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=16.6
XMPB2 GLR NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=16.6
XGLPD GLR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_D / 2 at twice the current: two units of the lines' R_D in parallel
XRDL1 GLR FLR VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRDL2 GLR FLR VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XFL FLR FLR BL BL sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* core copy: two by two units of the core's own finger (w=4 nf=1), each its own instance so
* that each draws its own mismatch. The kit's corner offset of V_T follows the instance's
* shape: a diode at equal density reads w=4 nf=1 2.9 mV under w=32 nf=8 at ff_hot and 3.0 mV
* over it at ss_cold (equal at tt); the 2 um fingers read 6.1 and 6.6 mV. w=4 nf=2 is refused
* by the model at ff outside ngspice's hsa mode (Pclm < 0).
XTLA1 BL GLR BM BM sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTLA2 BL GLR BM BM sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTLB1 BM GLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTLB2 BM GLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- OTA holding VGL at GLR through P (the followers' common gate): lvt NMOS pair (input
* near 0.8 V at ss_cold), 5 uA; VGL on the output side (P falls as VGL rises) ----
XMNTL TLL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 OLN GLR TLL VSS sky130_fd_pr__nfet_01v8_lvt w=4 nf=2 l=0.5 ad=1 as=1.2 pd=5 ps=6
XML4 P VGLS TLL VSS sky130_fd_pr__nfet_01v8_lvt w=4 nf=2 l=0.5 ad=1 as=1.2 pd=5 ps=6
XML5 OLN OLN VDDH VDD sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 P OLN VDDH VDD sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOLPD OLN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPD P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole at P, with a zero: 9 x 9 um of MIM (about 0.16 pF) behind res_high_po 0.35 x 24 um.
* At 72 fF alone (6 x 6) the loop read 43 deg at 69 MHz and VGL overshot 31% (biasloop tt, review
* finding L2); 0.29 pF alone gave 76 deg but P, slewing from VSS on 4 uA, woke the IP in 250 ns at
* ss_cold (limit 250). With the zero: 82, 89 and 68 deg at tt, ss_cold and ff_hot (biasloop) on
* less than half the capacitance (figures with the bias at 0.8 of its current, the try of
* docs/attempts/mult_gain.md; at 1.0: 88, 82 and 77 deg). With 8 x 8 um VFL overshot 10.8% at the
* crossing ss_cold_rclow (ss, 1.71 V, 0 C, res and cap low; its zero moves up with the res
* corner); 9 x 9 um: 8.6% there, 96 / 92 / 86 deg at tt / ss_cold / ff_hot (biasloop).
XCP PZ VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRZP P PZ VSS sky130_fd_pr__res_high_po w=0.35 l=24

* ---- VGL: super source follower; MSG at MDR's current density (half width, 5 uA) ----
XMXG XG NP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKG XG PDB YG VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG YG P VGL VGL sky130_fd_pr__nfet_01v8_lvt w=4 nf=2 l=0.5 ad=1 as=1.2 pd=5 ps=6
* shunt: sources the gates' charge on wake-up (hundreds of uA at V_SG = 1 V), 2 uA at rest;
* on the PD-switched VDDH, so that in power-down two off devices (XSWH, XMHG) stand in series
XMHG VGL XG VDDH VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* line sink 7 uA = 5 uA of the follower + 2 uA of the shunt
XNSG VGL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58
XXGPD XG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVGLPD VGL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VFL: the same stage, 2 R_D between the follower's source SF and the line ----
XMXF XF NP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=1 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKF XF PDB YF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSF YF P SF SF sky130_fd_pr__nfet_01v8_lvt w=4 nf=2 l=0.5 ad=1 as=1.2 pd=5 ps=6
XRF1 SF SFM VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRF2 SFM VFL VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XMHF VFL XF VDDH VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNSF VFL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58
XXFPD XF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVFLPD VFL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VDDH, supply of the upper shunts and of the lower OTA (its lvt loads): opened by PD ----
XSWH VDDH PD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.5 as=4.6 pd=24 ps=32

* ---- upper replica: FVF copy drives FHR; follower copy (diode), core copy (gates on VGH),
* 20 uA sunk at XR ----
XM1R XQR Q FHR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2R FHR XQR VDDH VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA sink of the replica FVF: the same four-unit stack as XNQF and XNQG, so that M1R, M1F
* and M1G run at one current and VFH = FHR holds.
XNQR1 XQR IREF NQR1 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQR2 NQR1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQR3 XQR IREF NQR3 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQR4 NQR3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXQRPD XQR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFHRPD FHR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFH FHR FHR AH AH sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHA1 AH VGH HM HM sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHA2 AH VGH HM HM sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHB1 HM VGH XR XR sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHB2 HM VGH XR XR sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA sink: two units of IREF's mirror
XMNS1 XR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58
XMNS2 XR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.3 as=0.58 pd=2.6 ps=4.58

* ---- VFH: FVF copy from Q, 5 uA ----
XM1F XQF Q VFH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F VFH XQF VDDH VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA sink: four units of the reference's own finger (w=1 l=0.5), two in parallel by two in
* series, W/L = 2 as one unit, four times its gate area: sigma(V_T) falls from 4.7 mV to 2.4 mV.
* This current sets V_SG of M1F, so it sets VFH against VGH (feedthrough, multft).
XNQF1 XQF IREF NQF1 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQF2 NQF1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQF3 XQF IREF NQF3 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQF4 NQF3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXQFPD XQF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVFHPD VFH PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- VGH: FVF copy from Q with 2 R_D between the line and the follower's source SH ----
XM1G XQG Q SH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRH1 VGH SHM VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XRH2 SHM SH VSS sky130_fd_pr__res_high_po w=0.35 l=6.3
XM2G VGH XQG VDDH VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA sink through 2 R_D: it alone sets VGH - SH = 68 mV, the upper half's V_GF, whose
* mismatch dominated the template feedthrough (10.8 mV of VGH - VFH per sigma with one w=1
* unit, .op of multft's circuit at tt): four units as XNQF.
XNQG1 XQG IREF NQG1 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQG2 NQG1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQG3 XQG IREF NQG3 VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQG4 NQG3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXQGPD XQG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVGHPD VGH PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- replica pockets: p-well (anode) to DNW (VDD), DNW to substrate ----
* pocket 5 um x 4 um (20 um2, 18 um), DNW 7 um x 6 um (42 um2, 26 um), as capacitors: the
* kit diode's capacitance (tt, 27 C) at each pocket's least reverse bias over the specification's
* corners, as layout/pex.py adds for corr_mult. The kit's diodes carry rs = 9e-10 ohm um2 over the
* area (2e10 S here), whose round-off stopped transients, and at area=0 they are open. The
* junctions' leakage (0.2 nA at ff_hot, the kit diodes' .op) is left out.
CDW1 BL VDD 9.7f     $ pw2dn, 1.65 V
CDW2 BM VDD 9.7f     $ pw2dn, 1.65 V
CDW3 VSS VDD 9.6f    $ pw2dn, 1.71 V
CDW4 AH VDD 11.2f    $ pw2dn, 0.80 V
CDW5 HM VDD 11.1f    $ pw2dn, 0.83 V
CDW6 XR VDD 11.0f    $ pw2dn, 0.85 V
CDW7 VGL VDD 10.9f   $ pw2dn, 0.90 V
CDW8 SF VDD 10.9f    $ pw2dn, 0.90 V
CDS VSS VDD 140f     $ ps2dn of the eight DNW, 8 x 17.5 fF at 1.71 V

* ---- OTA holding XR at VREF through Q: NMOS pair, 5 uA; XR on the output side (Q falls as
* XR rises: the FVF is non-inverting) ----
XMNT TL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 nf=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 O1N VREF TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XM2 Q XRS TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XML1 O1N O1N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XML2 Q O1N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XO1PD O1N PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQPD Q PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XR to VSS in power-down: with O1N pulled up and XM1's gate on VREF, XM2 is the path's only
* off standard-threshold device (30 uA at ff_hot through XM1, XM2 and XQPD without it)
XXRPD XR PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole at Q (MIM to VSS): 12 x 12 um, about 0.29 pF. At 72 fF the loop's margin was
* 70 deg at 41 MHz but VGH overshot 19% (biasloop tt); at 0.2 pF, 86 deg at 21 MHz and 7%, but
* 11.8% at the crossing ss_cold_rclow, where VGH's shunt XM2G has 54 mV across it in weak
* inversion and the line lags Q, then passes it. At 0.29 pF: 5.5% there, 78 / 79 / 82 deg at
* tt / ss_cold / ff_hot (biasloop); the IP wakes in 175 ns at ss_cold (wakeup, limit 250).
XCC Q VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends corr_bias_core
