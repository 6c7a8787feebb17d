multam: corr_mult driven through four corr_term, biased by corr_bias (review finding R1)
*
* Figures (each printed as "name = number"):
*   am_v        A_m at 4.35 GHz referred to the pins: (I_in - I_anti) / (G_Z v1 v2), v1 = 25 mV,
*               v2 = 100 mV, the stated peak amplitudes at a matched pin (source EMF twice that).
*               I_in, I_anti: mean of I_Z over 20 whole carrier periods (3.2 ns to 7.80 ns) with Z
*               held by a DC source at its open-circuit operating point; continuous sines, the
*               anti-phase copy has its echo inverted. Mean I_Z = +/- A_m G_Z v1 v2 / 2, so the
*               difference is A_m G_Z v1 v2.
*   gz_ms       G_Z = -dI_Z/dV_Z into Z at the operating point (1 mV step of the Z source).
*   vz0_mv      1000 (V_Z0 - VREF), Z open (.op).
*   stack_ma    corr_mult's current from VDD at the operating point, Z open.
*   bias_ua     corr_bias's current from VDD (IBA's 10 uA included) plus IREF.
*   vds0_mv     V_DS of an upper triode core (I1) at the operating point, Z open.
*   shunt_ff    shunt C at one pin at 4.35 GHz, Im(Y_in)/omega, worst of an echo and a template
*               pin (the MIM bottom plates are in corr_term's extracted netlist).
*   term_s11_db S11 of one pin (50 ohm), worst of an echo and a template pin, 4.09 to 4.61 GHz.
*   vgh_room_mv VDD - VGH at the operating point.
*   loop_upper_mv, loop_lower_mv  the bias loops' errors: XR - VREF and VGL - GLR in corr_bias.
*   drv_vgl_mv, drv_vfl_mv, drv_vgh_mv, drv_vfh_mv  |V_DS| - |V_DSAT| of each bias line's shunt
*               PMOS in corr_bias (XMHG, XMHF, XM2G, XM2F), at the operating point.
*   triode_i1_mv .. triode_i4_mv  least V_DSAT - |V_DS| of each triode core (XMT1 .. XMT4) over
*               the transient's last carrier period, in-phase and anti-phase copies.
* Two identical copies: A (in-phase; AC drive on ECHO_P) and B (anti-phase; AC drive on TMPL_P).

*---- include ----
* models, corner and cells are supplied by signoff

*---- options ----
.option method=gear

*---- params ----
.param f0 = 4.35e9
.param va = 0.025
.param vb = 0.100
.param rs = 50
*---- sources ----
VDDMA vddma 0 {vdd}
VDDBA vddba 0 {vdd}
VDDMB vddmb 0 {vdd}
VDDBB vddbb 0 {vdd}
VREF vref 0 {vref}
VPD pd 0 0
IIREFA 0 irefa {iref_ua*1e-6}
IIREFB 0 irefb {iref_ua*1e-6}
* IBA into corr_amp as in the IP (INP at VREF), on supplies of their own
VDDAA vddaa 0 {vdd}
VDDAB vddab 0 {vdd}
* copy A, in phase: 50 ohm sources of EMF twice the pin amplitude
VEPA sepa 0 dc 0 ac 1 sin(0 {2*va} {f0})
VENA sena 0 dc 0 sin(0 {-2*va} {f0})
VTPA stpa 0 dc 0 sin(0 {2*vb} {f0})
VTNA stna 0 dc 0 sin(0 {-2*vb} {f0})
RSEPA sepa epa {rs}
RSENA sena ena {rs}
RSTPA stpa tpa {rs}
RSTNA stna tna {rs}
* copy B, anti-phase: echo inverted
VEPB sepb 0 dc 0 sin(0 {-2*va} {f0})
VENB senb 0 dc 0 sin(0 {2*va} {f0})
VTPB stpb 0 dc 0 ac 1 sin(0 {2*vb} {f0})
VTNB stnb 0 dc 0 sin(0 {-2*vb} {f0})
RSEPB sepb epb {rs}
RSENB senb enb {rs}
RSTPB stpb tpb {rs}
RSTNB stnb tnb {rs}
* Z hold sources, joined through RZ*: 1 Tohm (open) for the .op, 1 mohm to hold
VZA zha 0 {vref}
VZB zhb 0 {vref}
RZA za zha 1e12
RZB zb zhb 1e12

*---- DUT ----
XTEPA epa ephA eplA 0 corr_term
XTENA ena enhA enlA 0 corr_term
XTTPA tpa tphA tplA 0 corr_term
XTTNA tna tnhA tnlA 0 corr_term
XMA ephA eplA enhA enlA tphA tplA tnhA tnlA vfhA vflA vghA vglA za vddma 0 corr_mult
XBA irefa pd vref vfhA vflA vghA vglA ibaa vddba 0 corr_bias
XTEPB epb ephB eplB 0 corr_term
XTENB enb enhB enlB 0 corr_term
XTTPB tpb tphB tplB 0 corr_term
XTTNB tnb tnhB tnlB 0 corr_term
XMB ephB eplB enhB enlB tphB tplB tnhB tnlB vfhB vflB vghB vglB zb vddmb 0 corr_mult
XBB irefb pd vref vfhB vflB vghB vglB ibab vddbb 0 corr_bias
XAA vref outa vref ibaa pd vddaa 0 corr_amp
CLA outa 0 2p
XAB vref outb vref ibab pd vddab 0 corr_amp
CLB outb 0 2p
*---- probes ----
.save v(za) v(zb) i(vza) i(vzb) i(vddma) i(vddba) v(xma.a1) v(vref)
.save v(epa) v(sepa) v(tpb) v(stpb) v(vddba) v(vghA) v(vglA) v(xba.xr) v(xba.xcore.glr)
* the triode cores' V_DSAT and V_DS (the project's extraction names the merged cores XMT1..4)
.save @m.xma.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xma.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xma.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xma.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xma.xmt3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xma.xmt3.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xma.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xma.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmb.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmb.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmb.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmb.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmb.xmt3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmb.xmt3.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xmb.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmb.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]

*---- control ----
.control
* 1. operating point, Z open
op
let vz0 = v(za)
let vzb0 = v(zb)
let vz1 = v(za) + 1e-3
let vz0_mv = 1000*(v(za) - v(vref))
let stack_ma = -1000*i(vddma)
let bias_ua = 1e6*(-i(vddba)) + @iirefa[dc]*1e6
let vds0_mv = 1000*(v(xma.a1) - v(za))
set vz0 = "$&vz0"
set vzb0 = "$&vzb0"
set vz1 = "$&vz1"
set vz0_mv = "$&vz0_mv"
set stack_ma = "$&stack_ma"
set bias_ua = "$&bias_ua"
set vds0_mv = "$&vds0_mv"
* headroom of the bias lines' drivers, and the two loops' errors
let err = 1000*(v(xba.xr) - v(vref))
set err_upper = "$&err"
let err = 1000*(v(vglA) - v(xba.xcore.glr))
set err_lower = "$&err"
let vgh_room = 1000*(v(vddba) - v(vghA))
set vgh_room = "$&vgh_room"
let drv = 1000*(abs(@m.xba.xcore.xmhg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xba.xcore.xmhg.msky130_fd_pr__pfet_01v8[vdsat]))
set drv_vgl = "$&drv"
let drv = 1000*(abs(@m.xba.xcore.xmhf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xba.xcore.xmhf.msky130_fd_pr__pfet_01v8[vdsat]))
set drv_vfl = "$&drv"
let drv = 1000*(abs(@m.xba.xcore.xm2g.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xba.xcore.xm2g.msky130_fd_pr__pfet_01v8[vdsat]))
set drv_vgh = "$&drv"
let drv = 1000*(abs(@m.xba.xcore.xm2f.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xba.xcore.xm2f.msky130_fd_pr__pfet_01v8[vdsat]))
set drv_vfh = "$&drv"
* 2. input admittance of ECHO_P (copy A) and TMPL_P (copy B), .ac on the same operating point
ac lin 27 4.09e9 4.61e9
let ya = (v(sepa) - v(epa))/50/v(epa)
let yb = (v(stpb) - v(tpb))/50/v(tpb)
let s11a = db(abs((1/ya - 50)/(1/ya + 50)))
let s11b = db(abs((1/yb - 50)/(1/yb + 50)))
let s11w = vecmax(s11a)
if vecmax(s11b) > s11w
  let s11w = vecmax(s11b)
end
* 4.35 GHz is point 14 of 27 (index 13)
let csa = imag(ya[13])/(2*pi*real(frequency[13]))
let csb = imag(yb[13])/(2*pi*real(frequency[13]))
let shunt = 1e15*csa
if csb > csa
  let shunt = 1e15*csb
end
set s11w = "$&s11w"
set shunt = "$&shunt"
* 3. hold Z at its operating point: G_Z from a 1 mV step
alter vza dc = $vz0
alter vzb dc = $vzb0
alter rza resistance = 1e-3
alter rzb resistance = 1e-3
op
let iz0 = i(vza)
set iz0 = "$&iz0"
alter vza dc = $vz1
op
let gz = -(i(vza) - $iz0)/1e-3
set gz = "$&gz"
alter vza dc = $vz0
* 4. continuous sines, mean I_Z over 20 whole periods from 3.2 ns
tran 1e-12 7.9e-9 0 2e-12
* least V_DSAT - |V_DS| of each core over the last carrier period, both copies
let last = time ge (7.9e-9 - 1/4.35e9)
let ta = vecmin((@m.xma.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xma.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tb = vecmin((@m.xmb.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xmb.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tri = 1000*ta
if tb < ta
  let tri = 1000*tb
end
set triode_i1 = "$&tri"
let ta = vecmin((@m.xma.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xma.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tb = vecmin((@m.xmb.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xmb.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tri = 1000*ta
if tb < ta
  let tri = 1000*tb
end
set triode_i2 = "$&tri"
let ta = vecmin((@m.xma.xmt3.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xma.xmt3.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tb = vecmin((@m.xmb.xmt3.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xmb.xmt3.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tri = 1000*ta
if tb < ta
  let tri = 1000*tb
end
set triode_i3 = "$&tri"
let ta = vecmin((@m.xma.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xma.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tb = vecmin((@m.xmb.xmt4.msky130_fd_pr__nfet_01v8_lvt[vdsat] - abs(@m.xmb.xmt4.msky130_fd_pr__nfet_01v8_lvt[vds]))*last + (1 - last))
let tri = 1000*ta
if tb < ta
  let tri = 1000*tb
end
set triode_i4 = "$&tri"
linearize i(vza) i(vzb)
let n1 = floor(3.2e-9/1e-12)
let n2 = floor((3.2e-9 + 20/4.35e9)/1e-12) - 1
let iza = i(vza)
let izb = i(vzb)
let iin = mean(iza[$&n1,$&n2])
let ianti = mean(izb[$&n1,$&n2])
let am = (iin - ianti)/($gz*0.025*0.100)
let gz_ms = 1000*$gz
echo "am_v = $&am"
echo "gz_ms = $&gz_ms"
echo "vz0_mv = $vz0_mv"
echo "stack_ma = $stack_ma"
echo "bias_ua = $bias_ua"
echo "vds0_mv = $vds0_mv"
echo "shunt_ff = $shunt"
echo "term_s11_db = $s11w"
echo "vgh_room_mv = $vgh_room"
echo "loop_upper_mv = $err_upper"
echo "loop_lower_mv = $err_lower"
echo "drv_vgl_mv = $drv_vgl"
echo "drv_vfl_mv = $drv_vfl"
echo "drv_vgh_mv = $drv_vgh"
echo "drv_vfh_mv = $drv_vfh"
echo "triode_i1_mv = $triode_i1"
echo "triode_i2_mv = $triode_i2"
echo "triode_i3_mv = $triode_i3"
echo "triode_i4_mv = $triode_i4"
.endc

.end
