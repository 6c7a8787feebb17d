mult_cell: A_m of the drawn corr_mult at the pins, through four corr_term, biased by corr_bias
*
* Figures (each printed as "name = number"), as bench/multam.sp measures them:
*   am_v   A_m at 4.35 GHz referred to the pins: (I_in - I_anti) / (G_Z v1 v2), v1 = 25 mV,
*          v2 = 100 mV peak at a matched pin (source EMF twice that). I_in, I_anti: mean of I_Z
*          over 20 whole carrier periods (3.2 ns to 7.80 ns) with Z held by a DC source at its
*          open-circuit operating point; continuous sines, the anti-phase copy's echo inverted.
*   gz_ms  G_Z = -dI_Z/dV_Z into Z at the operating point (1 mV step of the Z source).
* Two identical copies: A (in phase) and B (anti-phase). corr_mult is the signoff cell (its
* extraction at sign-off); corr_term, corr_bias and corr_amp are fixtures, included as they stand.

*---- include ----
* models, corner and corr_mult are supplied by signoff
.include $ROOT/spice/corr_term.spice
.include $ROOT/spice/corr_bias.spice
.include $ROOT/spice/corr_amp.spice

*---- options ----
.option method=gear

*---- params ----
.param f0 = 4.35e9
.param va = 0.025
.param vb = 0.100
.param rs = 50
* MIM bottom-plate estimate a pin (two cap_mim_m3_1 of corr_term to substrate), as multam's
.param cbp = 35f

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
* copy A, in phase
VEPA sepa 0 sin(0 {2*va} {f0})
VENA sena 0 sin(0 {-2*va} {f0})
VTPA stpa 0 sin(0 {2*vb} {f0})
VTNA stna 0 sin(0 {-2*vb} {f0})
RSEPA sepa epa {rs}
RSENA sena ena {rs}
RSTPA stpa tpa {rs}
RSTNA stna tna {rs}
* copy B, anti-phase: echo inverted
VEPB sepb 0 sin(0 {-2*va} {f0})
VENB senb 0 sin(0 {2*va} {f0})
VTPB stpb 0 sin(0 {2*vb} {f0})
VTNB stnb 0 sin(0 {-2*vb} {f0})
RSEPB sepb epb {rs}
RSENB senb enb {rs}
RSTPB stpb tpb {rs}
RSTNB stnb tnb {rs}
* Z hold sources: 1 Tohm (open) for the first .op, then 1 mohm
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
CBPEPA epa 0 {cbp}
CBPENA ena 0 {cbp}
CBPTPA tpa 0 {cbp}
CBPTNA tna 0 {cbp}
CBPEPB epb 0 {cbp}
CBPENB enb 0 {cbp}
CBPTPB tpb 0 {cbp}
CBPTNB tnb 0 {cbp}

*---- probes ----
.save v(za) v(zb) i(vza) i(vzb)

*---- control ----
.control
* 1. operating point, Z open
op
set vz0 = "$&v(za)"
set vzb0 = "$&v(zb)"
let vz1 = v(za) + 1e-3
set vz1 = "$&vz1"
* 2. hold Z at its operating point: G_Z from a 1 mV step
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
* 3. continuous sines, mean I_Z over 20 whole periods from 3.2 ns
tran 1e-12 7.9e-9 0 2e-12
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
.endc

.end
