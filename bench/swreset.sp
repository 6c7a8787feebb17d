* swreset: capture time constant, window on-resistance, reset residue, pedestal steps, B's parasitics
* and the long-to-short ratio of all that B holds, of corr_sw + corr_bank (+ corr_amp at B)

*----------------------------------------------------------------
* include
*----------------------------------------------------------------
* models, corner and the cells come from signoff (corr_sw, corr_bank, corr_amp, corr_mult,
* corr_term, corr_bias by name)
* the window's width t_width (meas/timing.py; make stim)
.include $ROOT/build/stim/timing.inc

*----------------------------------------------------------------
* options
*----------------------------------------------------------------
.option method=gear

*----------------------------------------------------------------
* params
*----------------------------------------------------------------
* pins' source resistance
.param rs = 50
* initial offset of B and B7 for the reset run
.param vres0 = 0.05
* current step into Z for the time constant: about 5 mV at Z (R_Z about 175 ohm at tt, multam)
.param iz = {0.005/175}
* B's capacitances: .ac at fm, where the range gate and the amp follow B (quasi-static);
* a 1e6 V/s ramp read c_long low (0.14 pF at tt, 0.47 pF at ss_cold: copy 3 alone in ngspice
* on signoff's netlists of commit ea8758c, ramp against .ac): the range gate's R_on grows
* along the ramp, and B7 lags B more and more
.param fm = 1e6
* timing (s): RST1 (long range) 2 to 42 ns; SEL falls at 50 ns; RST2 (short) 60 to 100 ns;
* window 1 (pedestal) at 120 ns, t_width; window 2 (tau) 150 to 200 ns, Z step at 175 ns
* The sources that the control's .op changes carry dc values equal to their level at t = 0.
.csparam t_conducted = {120.1n + t_width - 0.18n}
.csparam vdd_c = {vdd}
.param tr = 200p
.param tdig = 100p

*----------------------------------------------------------------
* sources
*----------------------------------------------------------------
VDD  vdd 0 dc {vdd}
VSS  vss 0 dc 0
VREF vref 0 dc {vref}
VPD  pd 0 dc 0
* IREF of each copy's corr_bias
IIREF 0 iref dc {iref_ua*1u}
IIREF2 0 iref2 dc {iref_ua*1u}
IIREF3 0 iref3 dc {iref_ua*1u}
* Z: the multiplier; a current step into Z at 175 ns, 10 ps edge
IZ   0 z dc 0 pwl(0 0 175n 0 175.01n {iz})
* RST and WIN from 50 Ohm with 200 ps edges (50% to 50% widths 40 ns and t_width)
VRST rsts 0 dc 0 pwl(0 0 2n 0 2.2n {vdd} 42n {vdd} 42.2n 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0)
RRST rsts rst 50
VWIN wins 0 dc 0 pwl(0 0 120n 0 120.2n {vdd} {120n+t_width} {vdd} {120.2n+t_width} 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0)
RWIN wins win 50
* EN and SEL as the logic's dac_bridges give them: 0 / VDD, 100 ps edges
VEN  en 0 dc {vdd}
VSEL sel 0 dc {vdd} pwl(0 {vdd} 50n {vdd} {50e-9+tdig} 0)
* parasitic probe (copy 2): B2 at VREF with an ac drive; SEL2 low (short range), set high in
* the control for the long range
VB2  b2 0 dc {vref} ac 1
VSEL2 sel2 0 dc 0
VZ2  z2 0 dc {vref}
* bank ratio probe (copy 3): as copy 2, with the bank
VB3  b3 0 dc {vref} ac 1
VZ3  z3 0 dc {vref}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* current probe between Z and the switch
VAM  z zs dc 0
XSW  zs b b7 vref win en rst sel pd vdd vss corr_sw
XBK  b b7 vss corr_bank
XAMP b out vref iba pd vdd vss corr_amp
CL   out 0 2p
* Z's source: the pins on quiet 50 ohm sources, corr_term, corr_mult; corr_bias biases the
* multiplier and gives the amp its IBA; corr_top's estimates at Z
RSEP ep 0 {rs}
RSEN en_p 0 {rs}
RSTP tp 0 {rs}
RSTN tn 0 {rs}
XTEP ep eph epl vss corr_term
XTEN en_p enh enl vss corr_term
XTTP tp tph tpl vss corr_term
XTTN tn tnh tnl vss corr_term
XMULT eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vdd vss corr_mult
XBIAS iref pd vref vfh vfl vgh vgl iba vdd vss corr_bias
CWZ  z vss 10f
CJZ  z vdd 37.0f
* copy 2 without the bank: what B sees besides C_U (window closed, RST low)
XSW2 z2 b2 b72 vref 0 vdd 0 sel2 pd vdd vss corr_sw
XAMP2 b2 out2 vref iba2 pd vdd vss corr_amp
CL2  out2 0 2p
* copy 3: the whole capacitance at B, short and long range (review finding R2: bank_ratio)
XSW3 z3 b3 b73 vref 0 vdd 0 sel2 pd vdd vss corr_sw
XBK3 b3 b73 vss corr_bank
XAMP3 b3 out3 vref iba3 pd vdd vss corr_amp
CL3  out3 0 2p
* copies 2 and 3: IBA from a corr_bias each, loaded by a quiet multiplier whose Z is the
* copy's held Z
RSEP2 ep2 0 {rs}
RSEN2 en2 0 {rs}
RSTP2 tp2 0 {rs}
RSTN2 tn2 0 {rs}
XTEP2 ep2 eph2 epl2 vss corr_term
XTEN2 en2 enh2 enl2 vss corr_term
XTTP2 tp2 tph2 tpl2 vss corr_term
XTTN2 tn2 tnh2 tnl2 vss corr_term
XMULT2 eph2 epl2 enh2 enl2 tph2 tpl2 tnh2 tnl2 vfh2 vfl2 vgh2 vgl2 z2 vdd vss corr_mult
XBIAS2 iref2 pd vref vfh2 vfl2 vgh2 vgl2 iba2 vdd vss corr_bias
RSEP3 ep3 0 {rs}
RSEN3 en3 0 {rs}
RSTP3 tp3 0 {rs}
RSTN3 tn3 0 {rs}
XTEP3 ep3 eph3 epl3 vss corr_term
XTEN3 en3 enh3 enl3 vss corr_term
XTTP3 tp3 tph3 tpl3 vss corr_term
XTTN3 tn3 tnh3 tnl3 vss corr_term
XMULT3 eph3 epl3 enh3 enl3 tph3 tpl3 tnh3 tnl3 vfh3 vfl3 vgh3 vgl3 z3 vdd vss corr_mult
XBIAS3 iref3 pd vref vfh3 vfl3 vgh3 vgl3 iba3 vdd vss corr_bias
* the route estimates of spice/corr_top.spice between the switch, the bank and the amp (CWB, CWB7)
CWB3  b3 0 20f
CWB73 b73 0 10f

*----------------------------------------------------------------
* probes
*----------------------------------------------------------------
* B and B7 start 50 mV above VREF for the long-range reset
.ic v(b)={vref+vres0} v(b7)={vref+vres0}

*----------------------------------------------------------------
* control
*----------------------------------------------------------------
.control
save v(b) v(b7) v(z) i(vam) v(vref) v(xsw.ns) i(vb2) i(vb3) v(out)
* B's settled level in window 2 after the Z step: .op with the window open, RST low, short
* range and the step on; then the sources back to their t = 0 levels for the transient
set vddv = "$&vdd_c"
let izv = 0.005/175
set izs = "$&izv"
alter @vwin[dc] = $vddv
alter @vsel[dc] = 0
alter @iz[dc] = $izs
op
let vbf = v(b)
set vbf = "$&vbf"
alter @vwin[dc] = 0
alter @vsel[dc] = $vddv
alter @iz[dc] = 0
* cpar_ff, cpar_long_ff: what B2 holds besides C_U, short and long range (B and B7's
* parasitics together with the range gate on); c_short_pf, c_long_pf: all that B3 holds (bank,
* switches, amp) and bank_ratio = c_long / c_short, which the trim unit C_T makes 8 (review
* finding R2); C = Im(I) / omega at fm (1 MHz, param fm)
ac lin 1 1e6 1e6
let cp = -imag(i(vb2))/(2*pi*1e6)*1e15
let cs = -imag(i(vb3))/(2*pi*1e6)*1e12
set cpar_ff = "$&cp"
set c_short_pf = "$&cs"
alter @vsel2[dc] = $vddv
ac lin 1 1e6 1e6
let cpl = -imag(i(vb2))/(2*pi*1e6)*1e15
let cl = -imag(i(vb3))/(2*pi*1e6)*1e12
set cpar_long_ff = "$&cpl"
set c_long_pf = "$&cl"
let ratio = cl/$c_short_pf
set bank_ratio = "$&ratio"
alter @vsel2[dc] = 0
tran 10p 205n
* measures go to /dev/null: only the figures are printed as "name = number"
* resid_uv: |V_B - VREF| as RST starts to fall (end of its 40 ns), long range
meas tran vbr find v(b) at=42n > /dev/null
meas tran vrr find v(vref) at=42n > /dev/null
let resid_uv = abs(vbr - vrr)*1e6
* ped_mv: B after window 1 minus B before it, Z at VREF, short range (window open and close)
meas tran vbp0 find v(b) at=115n > /dev/null
meas tran vbp1 find v(b) at=145n > /dev/null
let ped_mv = (vbp1 - vbp0)*1e3
* the steps of a capture at B, one by one (review finding L1), Z at VREF, short range:
*   rst_step_mv    RST's fall at 100 ns: B after it (115 ns) less B while RST held it (99 ns)
*   open_step_mv   the window's opening and its conduction: B just before WIN starts to
*                  fall (t_conducted), less B at 115 ns
*   close_step_mv  the window's close: B at 145 ns less B at t_conducted
*   ped_total_mv   all three: B at 145 ns less B at 99 ns (= the three steps' sum)
meas tran vbr0 find v(b) at=99n > /dev/null
meas tran vbw1 find v(b) at=$&t_conducted > /dev/null
let rst_step_mv = (vbp0 - vbr0)*1e3
let open_step_mv = (vbw1 - vbp0)*1e3
let close_step_mv = (vbp1 - vbw1)*1e3
let ped_total_mv = (vbp1 - vbr0)*1e3
* tau_ns: 63.2% of B's step reached, window 2 open
meas tran vbt0 avg v(b) from=174n to=175n > /dev/null
let vb63 = vbt0 + 0.632*($vbf - vbt0)
meas tran t63 when v(b)=$&vb63 rise=1 td=175n > /dev/null
let tau_ns = (t63 - 175.005n)*1e9
* ron_ohm: voltage across the window gate over the switch's current step, 2 ns after the step
meas tran vns0 avg v(xsw.ns) from=174n to=175n > /dev/null
meas tran isw0 avg i(vam) from=174n to=175n > /dev/null
meas tran vns1 find v(xsw.ns) at=177n > /dev/null
meas tran vb1 find v(b) at=177n > /dev/null
meas tran isw1 find i(vam) at=177n > /dev/null
let ron_ohm = ((vns1 - vb1) - (vns0 - vbt0))/(isw1 - isw0)
echo "c_short_pf = $c_short_pf"
echo "c_long_pf = $c_long_pf"
echo "bank_ratio = $bank_ratio"
echo "tau_ns = $&tau_ns"
echo "ron_ohm = $&ron_ohm"
echo "resid_uv = $&resid_uv"
echo "ped_mv = $&ped_mv"
echo "rst_step_mv = $&rst_step_mv"
echo "open_step_mv = $&open_step_mv"
echo "close_step_mv = $&close_step_mv"
echo "ped_total_mv = $&ped_total_mv"
echo "cpar_ff = $cpar_ff"
echo "cpar_long_ff = $cpar_long_ff"
.endc

.end
