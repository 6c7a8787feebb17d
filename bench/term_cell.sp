term_cell: S11 and shunt capacitance of one input pin terminated by corr_term

* Figures (each printed as "name = number"):
*   term_s11_db  S11 of PIN in 50 ohm, worst over 4.09 to 4.61 GHz (.ac, 27 points).
*   shunt_ff     shunt capacitance at PIN at 4.35 GHz, Im(Y_in)/omega, in fF: the MIM bottom
*                plates and routing of the extracted cell plus the gate loads seen through C_C.
* Y_in from the 50 ohm source: Y = (V_src - V_pin) / 50 / V_pin.
* The pin is a template pin (TMPL_P), the worst: its GH and GL drive triode-core gates of
* corr_mult (XMT1, XMT4), which load more than an echo pin's follower gates. The load is the
* multiplier itself at its operating point: the other three pins through their own corr_term on
* quiet 50 ohm sources, corr_bias on the gate lines, corr_top's estimates on the gate routes and
* at Z; Z open (window closed).

*---- include ----
* models, corner and the cell (corr_term, its extraction) are supplied by signoff; the
* multiplier (the project's extraction, make extract) and its bias are fixtures
.include $ROOT/build/extracted/corr_mult.spice
.include $ROOT/spice/corr_bias.spice
.include $ROOT/spice/corr_amp.spice

*---- options ----
* ngspice one thread and reltol are set by signoff

*---- params ----
.param rs = 50

*---- sources ----
VS src 0 dc 0 ac 1
RS src pin {rs}
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VPD pd 0 dc 0
IIREF 0 iref dc {iref_ua*1u}
* IBA into corr_amp as in the IP (INP at VREF), on a supply of its own
VDDA vdda 0 {vdd}

*---- DUT ----
XT pin tph tpl 0 corr_term
* the other pins, quiet
RSEP ep 0 {rs}
RSEN en 0 {rs}
RSTN tn 0 {rs}
XTEP ep eph epl 0 corr_term
XTEN en enh enl 0 corr_term
XTTN tn tnh tnl 0 corr_term
XMULT eph epl enh enl tph tpl tnh tnl vfh vfl vgh vgl z vdd 0 corr_mult
XBIAS iref pd vref vfh vfl vgh vgl iba vdd 0 corr_bias
XA vref outa vref iba pd vdda 0 corr_amp
CLA outa 0 2p
* corr_top's estimates: the template pin's gate routes, Z's route and junction; Z held open
CWG5 tph 0 3f
CWG6 tpl 0 3f
CWZ  z 0 10f
CJZ  z vdd 37.0f
RZ   z vref 1e12

*---- probes ----
.save v(src) v(pin)

*---- control ----
.control
ac lin 27 4.09e9 4.61e9
let yin = (v(src) - v(pin))/50/v(pin)
let s11 = db(abs((1/yin - 50)/(1/yin + 50)))
let s11w = vecmax(s11)
* 4.35 GHz is point 14 of 27 (index 13)
let shunt = 1e15*imag(yin[13])/(2*pi*real(frequency[13]))
echo "term_s11_db = $&s11w"
echo "shunt_ff = $&shunt"
.endc

.end
