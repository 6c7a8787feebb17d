multft: template feedthrough of corr_mult under mismatch, one sample (architecture section 4)
*
* Figures (each printed as "name = number"):
*   ft_pct   100 (I_tmpl - I_quiet) / (I_in - I_quiet): mean I_Z with the template alone (echo
*            quiet), less mean I_Z with both inputs quiet, as a share of mean I_Z in phase less
*            the quiet one. The block-level counterpart of feedthrough.feedthrough_pct.
*   iin_ua   I_in - I_quiet in uA (the in-phase product current, for scale).
*   vz0_mv   1000 (V_Z0 - VREF), Z open (.op): the sample's offset of the multiplier's balance.
* One copy of the circuit (copies would be separate mismatch draws): corr_mult driven through
* four corr_term from 50 ohm sources, biased by corr_bias, Z held by a DC source at its
* open-circuit operating point (as in multam). The three excitations follow one another in one
* transient, each 40 carrier periods long, read over its last 20 whole periods:
*   0 to T      quiet         (both inputs at 0 V)
*   T to 2T     template only (continuous 4.35 GHz sine, +/-100 mV at a matched pin)
*   2T to 3T    in phase      (template, and the echo at +/-25 mV, in phase)
* Each sine starts at a zero crossing (sin with a delay), so the 2 pF couplings see no step.
* Run with mismatch: signoff sim signoff/correlator.toml multft --corner tt --samples 30 (about
* 20 s a sample). Its spread tracks the top-level row: with the bias of commit abe809b, multft
* read mean -0.86%, sigma 2.99% over 30 samples at tt, and the feedthrough row mean -1.84%,
* sigma 2.48% (docs/failures.md, item 15). Holding Z at V_Z0 leaves out only the capture's pull
* of Z towards B; a +/-15 mV shift of V_Z0 moved the top-level figure by about 0.09% a mV.

*---- include ----
* models, corner and cells are supplied by signoff

*---- options ----
.option method=gear

*---- params ----
.param f0 = 4.35e9
.param va = 0.025
.param vb = 0.100
.param rs = 50
* one excitation: 40 whole carrier periods (9.195 ns)
.param tsec = {40/f0}
* MIM bottom-plate estimate per pin, as in multam (ESTIMATE, not a kit device)
.param cbp = 35f

*---- sources ----
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 {vref}
VPD pd 0 0
IIREF 0 iref {iref_ua*1e-6}
* IBA into corr_amp as in the IP (INP at VREF), on a supply of its own
VDDA vdda 0 {vdd}
* template from T, echo from 2T: 50 ohm sources of EMF twice the pin amplitude
VEP sep 0 dc 0 sin(0 {2*va} {f0} {2*tsec})
VEN sen 0 dc 0 sin(0 {-2*va} {f0} {2*tsec})
VTP stp 0 dc 0 sin(0 {2*vb} {f0} {tsec})
VTN stn 0 dc 0 sin(0 {-2*vb} {f0} {tsec})
RSEP sep ep {rs}
RSEN sen en {rs}
RSTP stp tp {rs}
RSTN stn tn {rs}
* Z hold source, joined through RZ: 1 Tohm (open) for the .op, 1 mohm to hold
VZ zh 0 {vref}
RZ z zh 1e12

*---- DUT ----
XTEP ep eph epl 0 corr_term
XTEN en enh enl 0 corr_term
XTTP tp tph tpl 0 corr_term
XTTN tn tnh tnl 0 corr_term
XM eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vddm 0 corr_mult
XB iref pd vref vfh vfl vgh vgl iba vddb 0 corr_bias
XA vref outa vref iba pd vdda 0 corr_amp
CLA outa 0 2p
* MIM bottom-plate estimate at every pin (ESTIMATE, see params)
CBPEP ep 0 {cbp}
CBPEN en 0 {cbp}
CBPTP tp 0 {cbp}
CBPTN tn 0 {cbp}

*---- probes ----
.save v(z) i(vz) v(vref)

*---- control ----
.control
* 1. operating point, Z open
op
let vz0 = v(z)
let vz0_mv = 1000*(v(z) - v(vref))
set vz0 = "$&vz0"
set vz0_mv = "$&vz0_mv"
* 2. hold Z at its operating point; the three excitations in one transient
alter vz dc = $vz0
alter rz resistance = 1e-3
* indices of the last 20 whole periods of each excitation (the first 20 settle), 1 ps grid
let tsec = 40/4.35e9
let tstop = 3*tsec + 2e-12
let nper = floor(20/4.35e9/1e-12)
let nq2 = floor(tsec/1e-12) - 1
let nq1 = nq2 - nper + 1
let nt2 = floor(2*tsec/1e-12) - 1
let nt1 = nt2 - nper + 1
let ni2 = floor(3*tsec/1e-12) - 1
let ni1 = ni2 - nper + 1
set tstop = "$&tstop"
set nq1 = "$&nq1"
set nq2 = "$&nq2"
set nt1 = "$&nt1"
set nt2 = "$&nt2"
set ni1 = "$&ni1"
set ni2 = "$&ni2"
tran 1e-12 $tstop 0 2e-12
linearize i(vz)
let iz = i(vz)
let iquiet = mean(iz[$nq1,$nq2])
let itmpl = mean(iz[$nt1,$nt2])
let iin = mean(iz[$ni1,$ni2])
* I(VZ) is the multiplier's current I_Z, flowing out of Z into the hold source
let ft = 100*(itmpl - iquiet)/(iin - iquiet)
let iin_ua = 1e6*(iin - iquiet)
echo "ft_pct = $&ft"
echo "iin_ua = $&iin_ua"
echo "vz0_mv = $vz0_mv"
.endc

.end
