term_cell: S11 and shunt capacitance of one input pin terminated by corr_term

* Figures (each printed as "name = number"):
*   term_s11_db  S11 of PIN in 50 ohm, worst over 4.09 to 4.61 GHz (.ac, 27 points).
*   shunt_ff     shunt capacitance at PIN at 4.35 GHz, Im(Y_in)/omega, in fF: the MIM bottom
*                plates and routing of the extracted cell plus the gate loads seen through C_C.
* Y_in from the 50 ohm source: Y = (V_src - V_pin) / 50 / V_pin.

*---- include ----
* models, corner and the cell (corr_term, its extraction) are supplied by signoff

*---- options ----
* ngspice one thread and reltol are set by signoff

*---- params ----
.param rs = 50
* gate load of one side, as an ideal capacitor: about 55 fF, the triode-core gate of corr_mult
* (nfet_01v8_lvt w=32 nf=16 l=0.15, spice/corr_mult.spice): a tt .ac at 4.35 GHz of one core at
* V_GS - V_th = 0.14 V, V_DS = 41 mV (corr_mult's operating point), source and drain held, read
* 42 fF; the gate's 3.1 kohm bias resistor adds 12 fF of quadrature admittance (its comment in
* spice/corr_mult.spice). The follower gates (the echo pins) load less, so 55 fF on both GH and
* GL is the worst pin.
.param cgate = 55f

*---- sources ----
VS src 0 dc 0 ac 1
RS src pin {rs}

*---- DUT ----
XT pin gh gl 0 corr_term
CGH gh 0 {cgate}
CGL gl 0 {cgate}
* DC paths for the operating point only (the gate's bias resistor is counted in cgate)
RGH gh 0 1e12
RGL gl 0 1e12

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
