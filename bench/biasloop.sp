biasloop: stability of corr_bias's loops under their real load (review finding L2)
*
* Figures (each printed as "name = number"):
*   pm_lower_deg   phase margin of the lower OTA loop (OTA -> P -> super source followers ->
*                  VGL -> the OTA's input VGLS), broken at VGLS
*   pm_upper_deg   phase margin of the upper OTA loop (OTA -> Q -> flipped voltage followers ->
*                  upper replica -> XR -> the OTA's input XRS), broken at XRS
*   ugf_lower_mhz, ugf_upper_mhz   the loops' crossover frequencies
*   os_vgl, os_vfl (%)   overshoot of the lower lines to a 5 mV step of the lower loop's
*                  reference: the break source VTL steps, so the OTA, P and both super source
*                  followers move VGL and VFL by -5 mV (copy L)
*   os_vgh, os_vfh (%)   overshoot of the upper lines to a 10 mV step of VREF, which the upper
*                  loop follows through Q and both flipped voltage followers (copy C)
*   step_min_mv    the smallest of the four lines' steps
*   os_max_pct     the largest of the four
* Overshoot: 100 (extreme beyond the final value) / (final - initial), the extreme taken in the
* step's direction over 450 ns after the step (0 when the line never passes its final value).
* Each loop is broken as amploop breaks the amplifier (Middlebrook double injection: a 0 V
* source in series and a 0 A source beside it, both zero at DC), so the operating point is the
* closed loop's. The load is the product's: corr_mult with its 3.1 kohm gate resistors, the
* 2 pF couplings of four corr_term, each pin on a quiet 50 ohm source. Copy L carries the lower
* break, copy U the upper break, copy C is the closed block (corr_bias) as the IP uses it. Each
* copy has its own sources; the steps come at 50 ns.

*---- include ----
* models, corner and cells are supplied by signoff (corr_bias_core, corr_mult, corr_term)

*---- options ----
.option method=gear

*---- params ----
.param rs = 50
.param tedge = 1n
* steps at 50 ns: the lower loop's reference (copy L), VREF (copy C)
.param dvl = 5m
.param dvref = 10m

*---- sources ----
* IBA of each copy into corr_amp as in the IP (INP at VREF), on supplies of their own
* copies L and U: steady
VDDL vddl 0 {vdd}
VREFL vrefl 0 {vref}
IIREFL 0 irefl {iref_ua*1e-6}
VDDAL vddal 0 {vdd}
VDDU vddu 0 {vdd}
VREFU vrefu 0 {vref}
IIREFU 0 irefu {iref_ua*1e-6}
VDDAU vddau 0 {vdd}
* copy C: the closed block; VREF steps
VDDC vddc 0 {vdd}
VREFC vrefc 0 pwl(0 {vref} 50n {vref} {50n+tedge} {vref+dvref})
IIREFC 0 irefc {iref_ua*1e-6}
VDDAC vddac 0 {vdd}
VPD pd 0 0

*---- DUT ----
* copy L: lower loop broken between VGL (return) and VGLS (the OTA's input); upper closed
XBL irefl pd vrefl vfhl vfl vghl vgl ibal vddl 0 vglsl xrl xrl corr_bias_core
XAL vrefl outal vrefl ibal pd vddal 0 corr_amp
CLAL outal 0 2p
XML ephl epll enhl enll tphl tpll tnhl tnll vfhl vfl vghl vgl zl vddl 0 corr_mult
XTEPL epl ephl epll 0 corr_term
XTENL enl enhl enll 0 corr_term
XTTPL tpl tphl tpll 0 corr_term
XTTNL tnl tnhl tnll 0 corr_term
RSEPL epl 0 {rs}
RSENL enl 0 {rs}
RSTPL tpl 0 {rs}
RSTNL tnl 0 {rs}
* copy U: upper loop broken between XR (return) and XRS (the OTA's input); lower closed
XBU irefu pd vrefu vfhu vflu vghu vglu ibau vddu 0 vglu xru xrsu corr_bias_core
XAU vrefu outau vrefu ibau pd vddau 0 corr_amp
CLAU outau 0 2p
XMU ephu eplu enhu enlu tphu tplu tnhu tnlu vfhu vflu vghu vglu zu vddu 0 corr_mult
XTEPU epu ephu eplu 0 corr_term
XTENU enu enhu enlu 0 corr_term
XTTPU tpu tphu tplu 0 corr_term
XTTNU tnu tnhu tnlu 0 corr_term
RSEPU epu 0 {rs}
RSENU enu 0 {rs}
RSTPU tpu 0 {rs}
RSTNU tnu 0 {rs}

* copy C: the closed block, for the line steps
XBC irefc pd vrefc vfh vflc vgh vglc ibac vddc 0 corr_bias
XAC vrefc outac vrefc ibac pd vddac 0 corr_amp
CLAC outac 0 2p
XMC ephc eplc enhc enlc tphc tplc tnhc tnlc vfh vflc vgh vglc zc vddc 0 corr_mult
XTEPC epc ephc eplc 0 corr_term
XTENC enc enhc enlc 0 corr_term
XTTPC tpc tphc tplc 0 corr_term
XTTNC tnc tnhc tnlc 0 corr_term
RSEPC epc 0 {rs}
RSENC enc 0 {rs}
RSTPC tpc 0 {rs}
RSTNC tnc 0 {rs}

*---- probes ----
* the breaks: v(a) = v(b) + vt, IT into the return side b; VTL also steps the lower
* loop's reference in the transient (its ac and dc values are those of the loop gain)
VTL vglsl vgl dc 0 ac 1 pwl(0 0 50n 0 {50n+tedge} {dvl})
ITL 0 vgl dc 0 ac 0
VTU xrsu xru dc 0 ac 1
ITU 0 xru dc 0 ac 0

*---- control ----
.control
save v(vglsl) v(vgl) v(xrsu) v(xru) i(vtl) i(vtu) v(vfl) v(vgh) v(vfh)

* ---- loop gains: run 1 voltage injection, run 2 current injection ----
ac dec 40 1k 10G
alter @vtl[acmag] = 0
alter @vtu[acmag] = 0
alter @itl[acmag] = 1
alter @itu[acmag] = 1
ac dec 40 1k 10G
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return)/v(forward), Ti = i(return side)/i(OTA side)
let tvl = -ac1.v(vgl)/ac1.v(vglsl)
let til = (1 + ac2.i(vtl))/(-ac2.i(vtl))
let tl = (tvl*til - 1)/(tvl + til + 2)
let tvu = -ac1.v(xru)/ac1.v(xrsu)
let tiu = (1 + ac2.i(vtu))/(-ac2.i(vtu))
let tu = (tvu*tiu - 1)/(tvu + tiu + 2)
let tldb = db(tl)
let tudb = db(tu)
let tlph = 180/pi*cph(tl)
let tuph = 180/pi*cph(tu)
* measures go to /dev/null: only the figures are printed as "name = number"
meas ac ugfl when tldb=0 > /dev/null
meas ac phl find tlph at=ugfl > /dev/null
meas ac ugfu when tudb=0 > /dev/null
meas ac phu find tuph at=ugfu > /dev/null
* T is positive real at low frequency: the margin is 180 degrees plus the unwrapped phase
let pm_lower_deg = 180 + phl
let pm_upper_deg = 180 + phu
let ugf_lower_mhz = ugfl/1e6
let ugf_upper_mhz = ugfu/1e6
echo "pm_lower_deg = $&pm_lower_deg"
echo "pm_upper_deg = $&pm_upper_deg"
echo "ugf_lower_mhz = $&ugf_lower_mhz"
echo "ugf_upper_mhz = $&ugf_upper_mhz"

* ---- line steps at 50 ns: copy L's lower lines, copy C's upper lines ----
tran 0.1n 500n 0 0.2n
let osmax = 0
let stepmin = 1
foreach line vgl vfl vgh vfh
  meas tran v0 find v($line) at=50n > /dev/null
  meas tran vf find v($line) at=500n > /dev/null
  meas tran vhi max v($line) from=50n to=500n > /dev/null
  meas tran vlo min v($line) from=50n to=500n > /dev/null
  let up = (vf gt v0)
  let beyond = up*(vhi - vf) + (1 - up)*(vf - vlo)
  let os = 100*beyond/abs(vf - v0)
  echo "os_$line = $&os"
  if os > osmax
    let osmax = os
  end
  if abs(vf - v0) < stepmin
    let stepmin = abs(vf - v0)
  end
end
let step_min_mv = 1000*stepmin
echo "os_max_pct = $&osmax"
echo "step_min_mv = $&step_min_mv"
.endc

.end
