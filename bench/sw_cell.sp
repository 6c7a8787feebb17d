* sw_cell: tau_c, R_S and window on-resistance of corr_sw in short and long range, with corr_bank

*----------------------------------------------------------------
* include
*----------------------------------------------------------------
* models, corner and corr_sw (the signoff cell, extracted) come from signoff; the bank is a fixture
.include $ROOT/spice/corr_bank.spice

*----------------------------------------------------------------
* options
*----------------------------------------------------------------
.option method=gear

*----------------------------------------------------------------
* params
*----------------------------------------------------------------
* R_Z: the multiplier's output resistance, stand-in (as bench/swreset.sp)
.param rz = 150
* step at Z
.param vz = 0.02
* step time (s)
.param tstep = 10n

*----------------------------------------------------------------
* sources
*----------------------------------------------------------------
VDD  vdd 0 dc {vdd}
VSS  vss 0 dc 0
VREF vref 0 dc {vref}
* Z: ideal source at VREF behind R_Z, a 10 ps step of vz at tstep
VZS  zs 0 pwl(0 {vref} {tstep} {vref} {tstep+10p} {vref+vz})
RZ   zs z {rz}
* window open, EN high, RST and PD low, SEL low (short range: C_U alone at B, B7 held at VREF)
VWIN win 0 dc {vdd}
VEN  en 0 dc {vdd}
VRST rst 0 dc 0
VSEL sel 0 dc 0
VPD  pd 0 dc 0
* copy 2: the same in long range (SEL high: 8 C_U at B, XRSB bypassed)
VZS2 zs2 0 pwl(0 {vref} {tstep} {vref} {tstep+10p} {vref+vz})
RZ2  zs2 z2 {rz}
VSEL2 sel2 0 dc {vdd}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XSW  z b b7 vref win en rst sel pd vdd vss corr_sw
XBK  b b7 vss corr_bank
XSW2 z2 b2 b72 vref win en rst sel2 pd vdd vss corr_sw
XBK2 b2 b72 vss corr_bank
* no amplifier: corr_amp's input (the capture's load at B) would add a little to C at B

*----------------------------------------------------------------
* probes
*----------------------------------------------------------------
* v(b), v(z), v(zs) and the window's far side v(xsw.ns) (labelled in the layout); copy 2 alike

*----------------------------------------------------------------
* control
*----------------------------------------------------------------
.control
save v(b) v(z) v(zs) v(xsw.ns) v(b2) v(z2) v(zs2) v(xsw2.ns)
tran 5p 70n
* measures go to /dev/null: only the figures are printed as "name = number"
* tau_ns: 63.2% of the Z step reached at B (window open since t = 0)
meas tran vb0 avg v(b) from=9n to=10n > /dev/null
let vb63 = vb0 + 0.632*0.02
meas tran t63 when v(b)=$&vb63 rise=1 td=10n > /dev/null
let tau_ns = (t63 - 10.005n)*1e9
* ron_ohm: voltage across the window gate over the current through R_Z, 2 ns after the step
meas tran vzs1 find v(zs) at=12n > /dev/null
meas tran vz1 find v(z) at=12n > /dev/null
meas tran vns1 find v(xsw.ns) at=12n > /dev/null
meas tran vb1 find v(b) at=12n > /dev/null
* (R_Z = 150 Ohm, param rz)
let ron_ohm = (vns1 - vb1)/((vzs1 - vz1)/150)
* rs_ohm: R_S, from Z to ns over the same current
let rs_ohm = (vz1 - vns1)/((vzs1 - vz1)/150)
* long range (copy 2): tau_long_ns, and rs_long_ohm, the path from Z to ns (XRSA + XRSB || XMSN)
meas tran vb20 avg v(b2) from=9n to=10n > /dev/null
let vb263 = vb20 + 0.632*0.02
meas tran t263 when v(b2)=$&vb263 rise=1 td=10n > /dev/null
let tau_long_ns = (t263 - 10.005n)*1e9
meas tran vzs2 find v(zs2) at=12n > /dev/null
meas tran vz2 find v(z2) at=12n > /dev/null
meas tran vns2 find v(xsw2.ns) at=12n > /dev/null
meas tran vb2 find v(b2) at=12n > /dev/null
let rs_long_ohm = (vz2 - vns2)/((vzs2 - vz2)/150)
let ron_long_ohm = (vns2 - vb2)/((vzs2 - vz2)/150)
echo "tau_ns = $&tau_ns"
echo "ron_ohm = $&ron_ohm"
echo "rs_ohm = $&rs_ohm"
echo "tau_long_ns = $&tau_long_ns"
echo "rs_long_ohm = $&rs_long_ohm"
echo "ron_long_ohm = $&ron_long_ohm"
.endc

.end
