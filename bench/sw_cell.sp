* sw_cell: capture time constant and window on-resistance of corr_sw, with corr_bank's C_U at B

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
* window open, EN high, RST low, SEL low (short range: C_U alone at B, B7 held at VREF)
VWIN win 0 dc {vdd}
VEN  en 0 dc {vdd}
VRST rst 0 dc 0
VSEL sel 0 dc 0

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
XSW  z b b7 vref win en rst sel vdd vss corr_sw
XBK  b b7 vss corr_bank
* no amplifier: corr_amp's input (the capture's load at B) would add a little to C at B

*----------------------------------------------------------------
* probes
*----------------------------------------------------------------
* v(b), v(z), v(zs) and the window's far side v(xsw.ns) (labelled in the layout)

*----------------------------------------------------------------
* control
*----------------------------------------------------------------
.control
save v(b) v(z) v(zs) v(xsw.ns)
tran 5p 40n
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
echo "tau_ns = $&tau_ns"
echo "ron_ohm = $&ron_ohm"
.endc

.end
