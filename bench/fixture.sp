* fixture: the host around corr_top for the top-level benches (architecture sections 2 and 5).
* Included by each top-level deck after its stimulus (build/stim/BENCH.inc, from meas/plans.py),
* which defines the sources e_pwl (echo EMF), t_pwl (template EMF), rst_s, rng_s, pd_s, win_s,
* clk_s, the transient's stop time tstop (.csparam) and iref_on. signoff supplies vdd, vref and iref_ua.

* ---- supplies and references ----
VVDD  vdd  0 {vdd}
VVREF vref 0 {vref}
* IREF: iref_ua into the pin (ngspice: current flows from 0 through the source into iref)
IIREF 0 iref {iref_ua*1u*iref_on}

* ---- RF inputs: 50 ohm sources per side, EMF twice the pin amplitude ----
* N = -P for echo and template; the stimulus carries the signs of each capture
EEP ep_e 0 e_pwl 0 1
EEN en_e 0 e_pwl 0 -1
ETP tp_e 0 t_pwl 0 1
ETN tn_e 0 t_pwl 0 -1
RSEP ep_e ep_r 50
RSEN en_e en_r 50
RSTP tp_e tp_r 50
RSTN tn_e tn_r 50
* current probes into the pins; the s11 bench gives one of them AC 1
VIEP ep_r echo_p DC 0 AC 0
VIEN en_r echo_n DC 0 AC 0
VITP tp_r tmpl_p DC 0 AC 0
VITN tn_r tmpl_n DC 0 AC 0

* ---- CMOS controls from 50 ohm, 200 ps edges (50 % points on time) ----
* win_s and clk_s come with the stimulus (meas/stimulus.py, from meas/timing.py)
RWIN win_s win 50
RCLK clk_s clk 50
RRST rst_s rst 50
RRNG rng_s rng 50
RPD  pd_s  pd  50

* ---- DUT and its load ----
XDUT vdd 0 echo_p echo_n tmpl_p tmpl_n vref iref rst win clk rng pd out done corr_top
COUT out 0 2p
CDONE done 0 10f
