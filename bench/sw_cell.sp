* sw_cell: tau_c, R_S and window on-resistance of corr_sw in short and long range, with corr_bank,
* Z driven by the multiplier

*----------------------------------------------------------------
* include
*----------------------------------------------------------------
* models, corner and corr_sw (the signoff cell, extracted) come from signoff; the rest are
* fixtures: the bank, and Z's source as the IP has it: corr_mult (the project's extraction, make
* extract) through four corr_term (schematic: its extraction adds only at the pins) from quiet
* 50 ohm sources, biased by corr_bias
.include $ROOT/spice/corr_bank.spice
.include $ROOT/build/extracted/corr_mult.spice
.include $ROOT/spice/corr_term.spice
.include $ROOT/spice/corr_bias.spice
.include $ROOT/spice/corr_amp.spice

*----------------------------------------------------------------
* options
*----------------------------------------------------------------
.option method=gear

*----------------------------------------------------------------
* params
*----------------------------------------------------------------
* current step into Z: about 5 mV at Z (R_Z about 175 ohm at tt, multam), the scale of a
* capture's signal at B; R_Z grows with V_Z, 10% over the first 20 mV up
.param iz = {0.005/175}
* step time (s)
.param tstep = 10n

*----------------------------------------------------------------
* sources
*----------------------------------------------------------------
VDD  vdd 0 dc {vdd}
VSS  vss 0 dc 0
VREF vref 0 dc {vref}
* window open, EN high, RST and PD low, SEL low (short range: C_U alone at B, B7 held at VREF)
VWIN win 0 dc {vdd}
VEN  en 0 dc {vdd}
VRST rst 0 dc 0
VSEL sel 0 dc 0
VPD  pd 0 dc 0
* the step: a current into Z (no load on Z), 10 ps edge at tstep; its dc value is set to the
* step's in the control for the .op that gives B's settled level, and back to 0 for the tran
IZ   0 z dc 0 pwl(0 0 {tstep} 0 {tstep+10p} {iz})
* copy 2: the same in long range (SEL high: 8 C_U at B, XRSB bypassed)
IZ2  0 z2 dc 0 pwl(0 0 {tstep} 0 {tstep+10p} {iz})
VSEL2 sel2 0 dc {vdd}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XSW  zs b b7 vref win en rst sel pd vdd vss corr_sw
XBK  b b7 vss corr_bank
XSW2 zs2 b2 b72 vref win en rst sel2 pd vdd vss corr_sw
XBK2 b2 b72 vss corr_bank
* no amplifier: corr_amp's input (the capture's load at B) would add a little to C at B
* current probes between Z and the switch
VAM  z zs dc 0
VAM2 z2 zs2 dc 0
* Z's source, one for each copy: pins on quiet 50 ohm sources, corr_term, corr_mult, corr_bias;
* IBA into corr_amp as in the IP (INP at VREF, a supply of its own); corr_top's estimates at Z
IIREF 0 iref dc {iref_ua*1u}
VDDA vdda 0 {vdd}
RSEP ep 0 50
RSEN en_p 0 50
RSTP tp 0 50
RSTN tn 0 50
XTEP ep eph epl vss corr_term
XTEN en_p enh enl vss corr_term
XTTP tp tph tpl vss corr_term
XTTN tn tnh tnl vss corr_term
XMULT eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vdd vss corr_mult
XBIAS iref pd vref vfh vfl vgh vgl iba vdd vss corr_bias
XA vref outa vref iba pd vdda vss corr_amp
CLA outa vss 2p
CWZ  z vss 10f
CJZ  z vdd 37.0f
IIREF2 0 iref2 dc {iref_ua*1u}
VDDA2 vdda2 0 {vdd}
RSEP2 ep2 0 50
RSEN2 en2 0 50
RSTP2 tp2 0 50
RSTN2 tn2 0 50
XTEP2 ep2 eph2 epl2 vss corr_term
XTEN2 en2 enh2 enl2 vss corr_term
XTTP2 tp2 tph2 tpl2 vss corr_term
XTTN2 tn2 tnh2 tnl2 vss corr_term
XMULT2 eph2 epl2 enh2 enl2 tph2 tpl2 tnh2 tnl2 vfh2 vfl2 vgh2 vgl2 z2 vdd vss corr_mult
XBIAS2 iref2 pd vref vfh2 vfl2 vgh2 vgl2 iba2 vdd vss corr_bias
XA2 vref outa2 vref iba2 pd vdda2 vss corr_amp
CLA2 outa2 vss 2p
CWZ2 z2 vss 10f
CJZ2 z2 vdd 37.0f

*----------------------------------------------------------------
* probes
*----------------------------------------------------------------
* v(b), v(z), the switch's current i(vam) and the window's far side v(xsw.ns) (labelled in the
* layout); copy 2 alike

*----------------------------------------------------------------
* control
*----------------------------------------------------------------
.control
save v(b) v(z) i(vam) v(xsw.ns) v(b2) v(z2) i(vam2) v(xsw2.ns)
* measures go to /dev/null: only the figures are printed as "name = number"
* B's settled level with the step on (dc values; iz as in params)
let izv = 0.005/175
set izs = "$&izv"
alter @iz[dc] = $izs
alter @iz2[dc] = $izs
op
let vbf = v(b)
let vbf2 = v(b2)
set vbf = "$&vbf"
set vbf2 = "$&vbf2"
alter @iz[dc] = 0
alter @iz2[dc] = 0
tran 5p 70n
* tau_ns: 63.2% of B's step reached (window open since t = 0)
meas tran vb0 avg v(b) from=9n to=10n > /dev/null
let vb63 = vb0 + 0.632*($vbf - vb0)
meas tran t63 when v(b)=$&vb63 rise=1 td=10n > /dev/null
let tau_ns = (t63 - 10.005n)*1e9
* rz_ohm: the multiplier's output resistance as the step sees it, B's step over the current
let rz_ohm = ($vbf - vb0)/izv
* ron_ohm: voltage across the window gate over the switch's current, 2 ns after the step
meas tran vz1 find v(z) at=12n > /dev/null
meas tran vns1 find v(xsw.ns) at=12n > /dev/null
meas tran vb1 find v(b) at=12n > /dev/null
meas tran isw1 find i(vam) at=12n > /dev/null
let ron_ohm = (vns1 - vb1)/isw1
* rs_ohm: R_S, from Z to ns over the same current
let rs_ohm = (vz1 - vns1)/isw1
* long range (copy 2): tau_long_ns, and rs_long_ohm, the path from Z to ns (XRSA + XRSB || XMSN)
meas tran vb20 avg v(b2) from=9n to=10n > /dev/null
let vb263 = vb20 + 0.632*($vbf2 - vb20)
meas tran t263 when v(b2)=$&vb263 rise=1 td=10n > /dev/null
let tau_long_ns = (t263 - 10.005n)*1e9
meas tran vz2 find v(z2) at=12n > /dev/null
meas tran vns2 find v(xsw2.ns) at=12n > /dev/null
meas tran vb2 find v(b2) at=12n > /dev/null
meas tran isw2 find i(vam2) at=12n > /dev/null
let rs_long_ohm = (vz2 - vns2)/isw2
let ron_long_ohm = (vns2 - vb2)/isw2
echo "tau_ns = $&tau_ns"
echo "rz_ohm = $&rz_ohm"
echo "ron_ohm = $&ron_ohm"
echo "rs_ohm = $&rs_ohm"
echo "tau_long_ns = $&tau_long_ns"
echo "rs_long_ohm = $&rs_long_ohm"
echo "ron_long_ohm = $&ron_long_ohm"
.endc

.end
