* amploop: loop gain, open-loop GBW and settling of corr_amp (beta 1/4, 2 pF on OUT)

*----------------------------------------------------------------
* include
*----------------------------------------------------------------
* models, corner and the cells come from signoff (corr_amp_ota, corr_amp_fb, corr_amp, and
* corr_bias, corr_mult, corr_term for IBA's source, by name)

*----------------------------------------------------------------
* options
*----------------------------------------------------------------
.option method=gear

*----------------------------------------------------------------
* params
*----------------------------------------------------------------
.param cload = 2p
.param vstep = 0.05
* settling band: 0.1% of the output step (gain 4)
.param band = {0.001*4*vstep}
.param rs = 50

*----------------------------------------------------------------
* sources
*----------------------------------------------------------------
VDD  vdd 0 dc {vdd}
VSS  vss 0 dc 0
VREF vref 0 dc {vref}
VPD  pd 0 dc 0
* IREF of each amp's corr_bias
IIREF 0 iref dc {iref_ua*1u}
IIREF2 0 iref2 dc {iref_ua*1u}
* INP at VREF for the loop gain
VINP inp 0 dc {vref}
* the closed product (settling, supply current) on a supply of its own
VDD2 vdd2 0 dc {vdd}
* a 50 mV step on the product's INP for the settling run
VIN2 inp2 0 dc {vref} pulse({vref} {vref+vstep} 5n 10p 10p 200n 400n)

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* loop: corr_amp's two halves joined at INN through the probe below
XOTA inp inn_a out iba pd vdd vss corr_amp_ota
XFB  out inn_b vref corr_amp_fb
CL   out 0 {cload}
* the product, closed: settling and supply current
XAMP inp2 out2 vref iba2 pd vdd2 vss corr_amp
CL2  out2 0 {cload}
* IBA of each amp from a corr_bias, loaded as in the IP by a quiet multiplier (pins through
* corr_term on 50 ohm, Z open); the product's IBA through a probe, counted in its current
XBIAS iref pd vref vfh vfl vgh vgl iba vdd vss corr_bias
XMULT eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vdd vss corr_mult
XTEP ep eph epl vss corr_term
XTEN en enh enl vss corr_term
XTTP tp tph tpl vss corr_term
XTTN tn tnh tnl vss corr_term
RSEP ep 0 {rs}
RSEN en 0 {rs}
RSTP tp 0 {rs}
RSTN tn 0 {rs}
RZ   z vref 1e12
XBIAS2 iref2 pd vref vfh2 vfl2 vgh2 vgl2 iba2b vdd vss corr_bias
VIBA2 iba2b iba2 dc 0
XMULT2 eph2 epl2 enh2 enl2 tph2 tpl2 tnh2 tnl2 vfh2 vfl2 vgh2 vgl2 z2 vdd vss corr_mult
XTEP2 ep2 eph2 epl2 vss corr_term
XTEN2 en2 enh2 enl2 vss corr_term
XTTP2 tp2 tph2 tpl2 vss corr_term
XTTN2 tn2 tnh2 tnl2 vss corr_term
RSEP2 ep2 0 {rs}
RSEN2 en2 0 {rs}
RSTP2 tp2 0 {rs}
RSTN2 tn2 0 {rs}
RZ2  z2 vref 1e12

*----------------------------------------------------------------
* probes
*----------------------------------------------------------------
* Middlebrook double injection at the break INN: 0 V in series (inn_a = inn_b + vt),
* current into inn_b; both 0 at DC, so the operating point is the closed loop's.
VT inn_a inn_b dc 0 ac 1
IT 0 inn_b dc 0 ac 0

*----------------------------------------------------------------
* control
*----------------------------------------------------------------
.control
save all

* ---- settling of the product, closed loop: 50 mV step on INP2 at 5 ns ----
tran 20p 100n
* measures go to /dev/null: only the figures are printed as "name = number"
meas tran vini avg v(out2) from=3n to=5n > /dev/null
meas tran vfin avg v(out2) from=90n to=100n > /dev/null
* 0.1% of the output step actually taken
let band = 0.001*abs(vfin - vini)
let verr = abs(v(out2) - vfin)
meas tran tset when verr=$&band cross=last > /dev/null
let settle_ns = (tset - 5e-9)*1e9
echo "settle_ns = $&settle_ns"

* ---- supply current of the product (VDD2, with its IBA) ----
op
let iq_ua = (-i(vdd2) + i(viba2))*1e6
echo "iq_ua = $&iq_ua"

* ---- loop gain at INN ----
* run 1 (plot ac1): voltage injection
ac dec 40 1k 2G
* run 2 (plot ac2): current injection
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 1k 2G
let vfwd = ac1.v(inn_a)
let vret = ac1.v(inn_b)
let vo = ac1.v(out)
* Tv = -v(return)/v(forward); Ti = i(into fb side)/i(into ota side), both leaving inn_b
let tv = -vret/vfwd
let iota = -i(vt)
let ifb = 1 + i(vt)
let ti = ifb/iota
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
* unwrapped phase of the complex loop gain in degrees; T is positive real at low frequency
let tph = 180/pi*cph(tl)
* open-loop gain of the ota with its real load, from the voltage run: -v(out)/v(inn_a)
let aolmag = mag(vo/vfwd)
let gbwv = aolmag*frequency
* dc_gain_db: open-loop DC gain of the ota with its real load
let aoldb = db(vo/vfwd)
meas ac dc_gain find aoldb at=1k > /dev/null
meas ac ugf when tdb=0 > /dev/null
meas ac phu find tph at=ugf > /dev/null
meas ac gbw find gbwv at=1e6 > /dev/null
let pm_deg = 180 + phu
* cross-check that needs no unwrapping: 180 - |wrapped angle of T| at crossover
let tphw = 180/pi*ph(tl)
meas ac phw find tphw at=ugf > /dev/null
let pmw = 180 - abs(phw)
let ugf_mhz = ugf/1e6
let gbw_mhz = gbw/1e6
let dc_gain_db = dc_gain
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "check: phase margin from the wrapped angle $&pmw deg"
.endc

.end
