bank_cell: capacitance of the capture bank's two nodes, corr_bank alone

* Figures (each printed as "name = number"):
*   c_b_pf    capacitance at B to VSS, B7 open (pF)
*   c_b7_pf   capacitance at B7 to VSS, B open (pF)
*   ratio     (C_B + C_B7) / C_B: the bank's long-range total over its short-range total
*             (review finding R2; design value 8 + C_T / C_U)
* Each from the current of a 1 V ac source at 1 MHz: C = Im(I) / omega. The MIM model's series
* resistance (metal3 and via3, a fraction of an ohm) is nothing at 1 MHz. The open node is held
* at DC by 1 Tohm, which is nothing at 1 MHz either.

*---- include ----
* models, corner and the cell (corr_bank, its extraction) are supplied by signoff

*---- options ----
* ngspice one thread and reltol are set by signoff

*---- params ----
.param fm = 1e6

*---- sources ----
* copy 1 drives B, copy 2 drives B7
VB1  b1  0 dc 0 ac 1
VB72 b72 0 dc 0 ac 1

*---- DUT ----
X1 b1 b71 0 corr_bank
R71 b71 0 1e12
X2 b2 b72 0 corr_bank
R2 b2 0 1e12

*---- probes ----
.save i(vb1) i(vb72)

*---- control ----
.control
ac lin 1 1e6 1e6
let cb = -imag(i(vb1))/(2*pi*1e6)
let cb7 = -imag(i(vb72))/(2*pi*1e6)
let c_b_pf = 1e12*cb
let c_b7_pf = 1e12*cb7
let ratio = (cb + cb7)/cb
echo "c_b_pf = $&c_b_pf"
echo "c_b7_pf = $&c_b7_pf"
echo "ratio = $&ratio"
.endc

.end
