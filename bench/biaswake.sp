biaswake: wake-up of corr_bias loaded by corr_mult and four corr_term (architecture section 3)
*
* Figures (each printed as "name = number"):
*   settle_ns     the latest of the times, counted from PD's fall at 50 ns, after which each of
*                 VGH, VGL, VFH, VFL stays within 1e-3 of its own value at 2 us.
*   vz_settle_ns  the same for the multiplier's node Z, left open, within 1 mV of its value at 2 us.
*   bias_ua       mean current that corr_bias takes from VDD (IBA's 10 uA included) plus IREF,
*                 over 1.9 us to 2.0 us.
* The load is the product's: corr_mult with its 3.1 kohm gate resistors and the 2 pF couplings
* of four corr_term, each pin terminated by its own R_T and a quiet 50 ohm source.
* PD is high from t = 0 (the operating point is taken in power-down), falls at 50 ns (200 ps).

*---- include ----
* models, corner and cells are supplied by signoff

*---- options ----
.option method=gear

*---- params ----
.param tpd = 50n
.param tedge = 200p
.param rs = 50

*---- sources ----
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 {vref}
IIREF 0 iref {iref_ua*1e-6}
* IBA into corr_amp as in the IP (INP at VREF), on a supply of its own
VDDA vdda 0 {vdd}
VPD pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
* quiet inputs: 50 ohm sources at 0 V
RSEP ep 0 {rs}
RSEN en 0 {rs}
RSTP tp 0 {rs}
RSTN tn 0 {rs}

*---- DUT ----
XTEP ep eph epl 0 corr_term
XTEN en enh enl 0 corr_term
XTTP tp tph tpl 0 corr_term
XTTN tn tnh tnl 0 corr_term
XM eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vddm 0 corr_mult
XB iref pd vref vfh vfl vgh vgl iba vddb 0 corr_bias
XA vref outa vref iba pd vdda 0 corr_amp
CLA outa 0 2p

*---- probes ----
.save v(vgh) v(vgl) v(vfh) v(vfl) v(z) v(pd) v(tph) v(tpl) v(eph) v(epl) i(vddb) v(iref)

*---- control ----
.control
tran 0.2n 2u 0 0.5n
* settle: last sample outside the band, counted from PD's fall
let idx = vector(length(time))
let vgh_f = v(vgh)[length(time)-1]
let vgl_f = v(vgl)[length(time)-1]
let vfh_f = v(vfh)[length(time)-1]
let vfl_f = v(vfl)[length(time)-1]
let z_f = v(z)[length(time)-1]
let bad = (abs(v(vgh) - vgh_f) gt 1e-3*vgh_f) or (abs(v(vgl) - vgl_f) gt 1e-3*vgl_f)
let bad = bad or (abs(v(vfh) - vfh_f) gt 1e-3*vfh_f) or (abs(v(vfl) - vfl_f) gt 1e-3*vfl_f)
let kb = vecmax(bad*idx)
let settle_ns = 1e9*(time[kb] - 50e-9)
let badz = abs(v(z) - z_f) gt 1e-3
let kz = vecmax(badz*idx)
let vz_settle_ns = 1e9*(time[kz] - 50e-9)
* bias current over the last 100 ns
* (steady at the end: a plain mean of the samples)
let k1 = length(time) - floor(length(time)*mean(time ge 1.9e-6))
let k2 = length(time) - 1
let ivdd = -i(vddb)
let bias_ua = 1e6*(mean(ivdd[k1,k2]) + @iiref[dc])
echo "settle_ns = $&settle_ns"
echo "vz_settle_ns = $&vz_settle_ns"
echo "bias_ua = $&bias_ua"
.endc

.end
