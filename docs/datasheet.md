# OkeStackCorrelator: datasheet

Pulse correlator for the receiver of a coherent UWB impulse-radar chip, on SKY130 at 1.8 V. It
multiplies the echo by the transmit template in a current-reused stacked four-quadrant
multiplier (nfet_01v8_lvt triode cores under source followers, every NMOS in its own deep
n-well), integrates the product current on a switched MIM bank during a window, holds it, and
amplifies the held value by 4 against VREF. RANGE selects one pulse (short range) or eight
pulses at 8 MHz PRF on eight times the capacitance (long range). A SystemVerilog sequencer arms
and disarms the window; the window's timing itself never passes through logic.

Every figure below names the run that made it and says what ran:

- **extracted**: the drawn cells (corr_mult, corr_term, corr_bank, corr_sw; layout/*.tcl) as
  their extracted netlists (the project's own extraction for corr_mult and corr_sw, `make
  extract`), with corr_amp and corr_bias as hand-written schematics and corr_top.spice's marked
  estimates of the routes between cells. signoff's values.csv labels such runs "schematic",
  since two cells are not drawn;
- **schematic**: a hand-written cell alone, as it is in spice/;
- **model**: the Python model (model/, docs/model.md), its parameters fitted at that corner from
  block simulations of the same netlists;
- **RTL** and **routed**: the sequencer in Icarus or ngspice's d_cosim, and through the stock
  OpenROAD flow on sky130hd.

The main run is `.ci/run` on a clean clone of commit 6425517 with an empty HOME, 2026-12-21,
1691 s on 8 cores (shared with another simulation for its first minutes): SIGNOFF PASS for every
configuration (correlator, corr_mult, corr_term, corr_bank, corr_sw and crossing); 172 tests
passed; the four planted-fault entries of correlator and the one of corr_mult caught. It is
called "the CI run" below; its records are what `make plots` read.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | |
| ECHO_P, ECHO_N | in | RF, 0 V DC | echo, 50 ohm to VSS, MIM-coupled to one upper and one lower multiplier gate |
| TMPL_P, TMPL_N | in | RF, 0 V DC | template, likewise |
| VREF | in | VDD / 2, from an ideal source in every figure of this datasheet | reset level of the bank and the amplifier's feedback return, followed by corr_bias's upper loop, so its source resistance shifts the next capture's offset; its load is in the table below |
| IREF | in | 10 uA into the pin (9 to 11 uA over the corners) | reference of the bias mirror; PD high sinks its node to VSS, so a reference left on keeps flowing into the pin; the power-down current is the current from VDD and VREF with IREF off |
| RST | in | CMOS 0 / VDD | 1 = clear the bank to VREF and the count, load SEL from RANGE; asynchronous |
| WIN | in | CMOS | window: joins the multiplier's node Z to the bank while EN is high |
| CLK | in | CMOS, 8 MHz | PRF clock; counts the captured windows |
| RANGE | in | CMOS | 0 = short (one window), 1 = long (eight windows); read while RST is high |
| PD | in | CMOS | 1 = power down: biases to VSS, amplifier off, sequencer cleared, B held at VREF; hold it high at power-up |
| OUT | out | analog, 2 pF load | VREF + 4 (V_B - VREF) |
| DONE | out | CMOS | high when the count is complete and the bank holds |

VREF's load, the mean current between the host's reference and the pin (capture at every
corner, wakeup at ss_cold, extracted, CI run). The amplifier returns (OUT - VREF) / (R_F + R_G)
into VREF, about 40 kohm, so the load follows OUT's offset from VREF. With PD held low from
power-on, B floats until the first RST and OUT rails, which is why the host should hold PD high
at power-up.

| State | tt | ss_cold | ff_hot |
|---|---|---|---|
| power-down (PD high), the 25 ns before PD falls | | under 1 nA | |
| after PD's fall, before the first RST (PD high from power-on) | | 0.79 uA | |
| before the first RST with PD low from power-on | 20.5 uA | 17.5 uA | 0.29 uA |
| at rest after a quiet capture | 1.01 uA | 0.33 uA | 0.31 uA |
| at a capture's readout | 1.28 uA | 0.57 uA | 0.59 uA |
| at a full-scale OUT (VDD - 0.25 V), from R_F + R_G | about 16 uA | | |

The architecture asks for under 1 uA DC; the states above 1 uA stand in signoff/pending
(budget/vref_load).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V; corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, res and cap high), ff_hot (ff, 1.89 V, 85 C, res and cap low) |
| Temperature | 0 to 85 C |
| Inputs | each RF pin from a 50 ohm source whose EMF is twice the stated level, the level into a matched pin: 100 mVpp differential echo, 400 mVpp differential template, triangle envelope 4.28 ns (-10 dB bandwidth 520 MHz) on a 4.35 GHz carrier |
| Capture timing | WIN opens 1.0 ns before the envelope starts and closes 1.3 ns before it ends (3.98 ns), where the response peaks, every PRF period; RST 40 ns high, ending 20 ns before the first window to capture (40.51 ns after a CLK rise); CLK rises 62.5 ns after each window's centre; 200 ps edges from 50 ohm; every time in this row is an edge's 50% point (architecture section 5; the close below) |
| Readout | every figure reads OUT as its mean over 5 ns from 100 ns after the first window that is not captured (the 2nd in short range, the 9th in long) |
| Load | 2 pF at OUT |

## Electrical characteristics (every row)

Min, typical and max over tt, ss_cold and ff_hot (or over 30 mismatch samples at tt where the
row says so), from the CI run's build/signoff/NAME/spec/values.csv. The table between the markers
is generated by `python3 -m meas.datasheet RUN RUN_CELL...` (meas/datasheet.py) and pasted here;
do not edit it by hand. View: what ran (see above). Rows mult_gain_tt and mult_gain (the
project's own A_m rows) are open in signoff/pending; every other row is met. Limits are the
specification's (locked) or, for rows the specification does not list, the project's own
(signoff/correlator.toml). "Stretch" rows are printed and gate nothing.

<!-- generated by meas/datasheet.py from the CI run of commit 6425517: begin -->
| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |
|---|---|---|---|---|---|---|---|
| response | >= 10 | 19.93 | 21.52 | 21.52 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| response_typical | >= 10 | 21.52 | 21.52 | 21.52 | mV | tt | extracted (core drawn; amp and bias schematic) |
| feedthrough | -25 to 25 | -6.412 | -0.07707 | 6.258 | % | tt, 3sigma of 30 samples | extracted (core drawn; amp and bias schematic) |
| s11 | <= -10 | -18.42 | -18.42 | -17.6 | dB | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| wakeup | <= 250 | 175 |  | 175 | ns | ss_cold | extracted (core drawn; amp and bias schematic) |
| pd_current | <= 2 | 0.8268 |  | 0.8268 | uA | ff_hot | extracted (core drawn; amp and bias schematic) |
| long_vs_short | -15 to 15 | -4.411 | 1.459 | 4.278 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| active_power | <= 4 | 1.234 | 1.234 | 1.234 | mW | tt | extracted (core drawn; amp and bias schematic) |
| model_agreement | -10 to 10 | 1.171 | 2.251 | 2.251 | % | tt, ss_cold, ff_hot | model against extracted |
| amp_phase_margin | >= 60 | 64.09 | 67.27 | 70.77 | deg | tt, ss_cold, ff_hot | schematic (corr_amp, corr_bias) on the extracted multiplier |
| logic_bench | <= 0 | 0 | 0 | 0 |  | tt | RTL (Icarus) |
| logic_reset | <= 0 | 0 | 0 | 0 |  | tt | RTL (Icarus) |
| flow_violations | <= 0 | 0 | 0 | 0 |  | tt | routed (OpenROAD, sky130hd) |
| flow_setup | >= 0 | 3.973 | 3.973 | 3.973 | ns | tt | routed (OpenROAD, sky130hd) |
| flow_hold | >= 0 | 0.2995 | 0.2995 | 0.2995 | ns | tt | routed (OpenROAD, sky130hd) |
| linearity | 1.8 to 2.2 (stretch) | 1.999 | 2 | 2 |  | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| droop | <= 10 (stretch) | 0.002372 | 0.002805 | 0.002805 | % | tt temp=85, ss_cold temp=85, ff_hot temp=85 | extracted (core drawn; amp and bias schematic) |
| mult_gain_tt | >= 7.5 | 7.581 | 7.581 | 7.581 | /V | tt | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| mult_gain | >= 6 | 6.208 | 7.581 | 8.695 | /V | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| windows_short | 1 to 1 | 1 | 1 | 1 |  | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| windows_long | 8 to 8 | 8 | 8 | 8 |  | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| back_to_back | -1 to 1 | -0.005237 |  | -0.005237 | % | ss_cold | extracted (core drawn; amp and bias schematic); VREF ideal; with VREF from 100 ohm a short capture right after a long one misses the 1% bar at ff_hot |
| wake_read_before_reset | >= 1 | 81.02 |  | 81.02 | ns | ss_cold | extracted (core drawn; amp and bias schematic) |
| seq_windows_short | 1 to 1 | 1 | 1 | 1 |  | tt | RTL in ngspice's d_cosim |
| seq_windows_long | 8 to 8 | 8 | 8 | 8 |  | tt | RTL in ngspice's d_cosim |
| seq_unknown_bits | <= 0 | 0 | 0 | 0 |  | tt | RTL in ngspice's d_cosim |
| bias_pm_lower | >= 60 | 85.62 | 95.79 | 95.79 | deg | tt, ss_cold, ff_hot | schematic (corr_bias, corr_amp) on the extracted multiplier |
| bias_pm_upper | >= 60 | 77.19 | 77.19 | 81.33 | deg | tt, ss_cold, ff_hot | schematic (corr_bias, corr_amp) on the extracted multiplier |
| bias_overshoot | <= 10 | 0.1212 | 0.1212 | 2.925 | % | tt, ss_cold, ff_hot | schematic (corr_bias, corr_amp) on the extracted multiplier |
| bank_ratio | 7.92 to 8.08 | 7.989 | 8.007 | 8.016 |  | tt, ss_cold, ff_hot | extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic |
| pin_shunt | <= 350 | 148.8 | 151.5 | 153.8 | fF | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic; corr_term and corr_mult without corr_top's route estimates |
| response_samples | >= 10 | 19.06 | 21.38 | 24.04 | mV | tt, 30 samples (sigma 1.163) | extracted (core drawn; amp and bias schematic) |
| out_in_range_samples | >= 0 | 521.3 | 594.2 | 626.5 | mV | tt, 30 samples (sigma 28.67) | extracted (core drawn; amp and bias schematic) |
| out_in_range | >= 0 | 577.8 | 599 | 650 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| quiet_offset_mean | no bar (stretch) | -32.71 | -32.71 | -32.71 | mV | tt, mean of 30 samples | extracted (core drawn; amp and bias schematic) |
| quiet_offset_sigma | no bar (stretch) | 37.59 | 37.59 | 37.59 | mV | tt, sigma of 30 samples | extracted (core drawn; amp and bias schematic) |
| quiet_long_offset_sigma | no bar (stretch) | 41.95 | 41.95 | 41.95 | mV | tt, sigma of 30 samples | extracted (core drawn; amp and bias schematic) |
| quiet_offset | no bar (stretch) | -40.26 | -40.26 | -10.86 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pedestal_rst_step | no bar (stretch) | -10.78 | -8.521 | -6.788 | mV | tt, ss_cold, ff_hot | extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic |
| pedestal_open_step | no bar (stretch) | 10.27 | 10.27 | 20.39 | mV | tt, ss_cold, ff_hot | extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic |
| pedestal_close_step | no bar (stretch) | -11.85 | -11.22 | -8.824 | mV | tt, ss_cold, ff_hot | extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic |
| pedestal_net | no bar (stretch) | -9.474 | -9.474 | -2.239 | mV | tt, ss_cold, ff_hot | extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic |
| bias_settle | no bar (stretch) | 94.37 | 94.37 | 177.5 | ns | tt, ss_cold, ff_hot | schematic (corr_bias, corr_amp) on the extracted multiplier |
| bias_current | no bar (stretch) | 98.63 | 112.4 | 126.9 | uA | tt, ss_cold, ff_hot | schematic (corr_bias, corr_amp) on the extracted multiplier |
| model_wide_window | -10 to 10 | -3.642 | -2.271 | -1.969 | % | tt, ss_cold, ff_hot | model against extracted |
| devices_refused | <= 0 | 0 | 0 | 0 |  | tt, ss_cold, ff_hot | every device shape of the netlists, one .op each |
| close_m1 | no bar (stretch) | -36.42 | -36.42 | -35.46 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| close_m0p3 | no bar (stretch) | -3.707 | -3.114 | -2.284 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| close_p0p3 | no bar (stretch) | -2.759 | -1.31 | -0.1429 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| close_p1 | no bar (stretch) | -18.61 | -14.24 | -10.09 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_1 | no bar (stretch) | 0.8723 | 1.291 | 1.611 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_2 | no bar (stretch) | 1.115 | 1.557 | 1.844 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_3 | no bar (stretch) | 1.424 | 1.881 | 2.112 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_4 | no bar (stretch) | 1.818 | 2.269 | 2.417 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_5 | no bar (stretch) | 2.317 | 2.739 | 2.765 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_6 | no bar (stretch) | 2.953 | 3.304 | 3.304 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_7 | no bar (stretch) | 3.616 | 3.988 | 3.988 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| pulse_weight_8 | no bar (stretch) | 4.133 | 4.812 | 4.812 | mV | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| code_sidelobe | no bar (stretch) | -24.69 | -20.17 | -15.2 | % | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| triode_i1 | >= -20 | -14.09 | -10.39 | -4.093 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| triode_i2 | >= -20 | -10.8 | -7.406 | -1.372 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| triode_i3 | >= -20 | -13.87 | -10.1 | -3.814 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| triode_i4 | >= -20 | -11.26 | -7.88 | -1.796 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| loop_upper | -15 to 15 | -1.713 | -1.224 | -0.4707 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| loop_lower | -15 to 15 | -8.304 | -1.68 | 5.788 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| z0_offset_tt | -30 to 30 | 1.713 | 1.713 | 1.713 | mV | tt | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| z0_offset | -60 to 60 | 1.713 | 1.713 | 14.13 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| vgh_room | no bar (stretch) | 72.98 | 164.1 | 248.6 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| drive_vgl | no bar (stretch) | 859.6 | 981.2 | 1105 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| drive_vfl | no bar (stretch) | 925.6 | 1050 | 1174 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| drive_vgh | no bar (stretch) | -3.12 | 84.26 | 155.2 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| drive_vfh | no bar (stretch) | 60.12 | 150.1 | 218.9 | mV | tt, ss_cold, ff_hot | extracted (corr_mult, corr_term); corr_bias, corr_amp schematic |
| switch_leakage | no bar (stretch) | -3.15 |  | -3.15 | pA | ff_hot | model against extracted |
| vref_load_start | no bar (stretch) | 0.2942 | 20.48 | 20.48 | uA | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| vref_load_rest | no bar (stretch) | 0.3052 | 1.012 | 1.012 | uA | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| vref_load_read | no bar (stretch) | 0.5674 | 1.283 | 1.283 | uA | tt, ss_cold, ff_hot | extracted (core drawn; amp and bias schematic) |
| vref_load_wake | no bar (stretch) | 0.7895 |  | 0.7895 | uA | ss_cold | extracted (core drawn; amp and bias schematic) |
| wake_out_in_range | >= 0 | 100 |  | 100 | mV | ss_cold | extracted (core drawn; amp and bias schematic) |

corr_mult (signoff/corr_mult.toml):

| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |
|---|---|---|---|---|---|---|---|
| mult_gain | >= 6 | 6.22 | 7.598 | 8.713 | /V | tt, ss_cold, ff_hot | extracted (corr_mult); corr_term, corr_bias, corr_amp schematic |

corr_term (signoff/corr_term.toml):

| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |
|---|---|---|---|---|---|---|---|
| term_s11 | <= -10 | -19.02 | -19.02 | -18.17 | dB | tt, ss_cold, ff_hot | extracted (corr_term, corr_mult); corr_bias, corr_amp schematic |

corr_bank (signoff/corr_bank.toml):

| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |
|---|---|---|---|---|---|---|---|
| bank_ratio | 8.219 to 8.385 | 8.281 | 8.283 | 8.286 |  | tt, ss_cold, ff_hot | extracted (corr_bank) |

corr_sw (signoff/corr_sw.toml):

| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |
|---|---|---|---|---|---|---|---|
| tau_c | 2.8 to 5 | 2.897 | 3.632 | 4.738 | ns | tt, ss_cold, ff_hot | extracted (corr_sw, corr_mult); corr_bank, corr_term, corr_bias, corr_amp schematic |
<!-- generated: end -->

Feedthrough reads mean - 3 sigma and mean + 3 sigma of 30 samples (min and max above); its mean
is -0.08%, its sigma 2.11%.

## Further figures

| Figure | tt | ss_cold | ff_hot | View | Run |
|---|---|---|---|---|---|
| A_m at 4.35 GHz, Z held (multam.am_v; own rows above) | 7.58 /V | 8.69 /V | 6.21 /V | extracted | CI run |
| A_m at 4.35 GHz, Z into the window path as in a capture (model.am_v) | 7.99 /V | 9.25 /V | 6.44 /V | extracted block runs, model | CI run |
| A_m's fall from 4.09 to 4.61 GHz (model.am_fall_pct) | -3.5% | -4.4% | -2.8% | model | CI run |
| G_Z, output conductance at Z (multam.gz_ms) | 5.75 mS | 4.88 mS | 6.53 mS | extracted | CI run |
| V_Z0 - VREF, Z open (multam.vz0_mv; own rows z0_offset_tt, z0_offset) | 1.7 mV | 9.3 mV | 14.1 mV | extracted | CI run |
| multiplier stack current (multam.stack_ma) | 0.375 mA | 0.284 mA | 0.511 mA | extracted | CI run |
| corr_bias current with IREF (multam.bias_ua) | 112.4 uA | 98.6 uA | 126.9 uA | schematic | CI run |
| tau_c = (1/G_Z + R_S + R_on) C_B (model.tau_c_ns) | 3.63 ns | 4.70 ns | 2.91 ns | model from extracted block runs | CI run |
| C_B, short range; C_B + C_B7, long range (model.cb_pf, clong_pf) | 4.95, 39.6 pF | 5.52, 44.2 pF | 4.41, 35.2 pF | extracted | CI run |
| R_S, R_on of the window path, short range (model) | 531, 30 ohm | 605, 44 ohm | 483, 24 ohm | extracted | CI run |
| R_S with its bypass in long range, Z to the window gate (sw_cell.rs_long_ohm) | 298 ohm | 373 ohm | 267 ohm | extracted | CI run (corr_sw) |
| amplifier gain, closed-loop -3 dB bandwidth with 2 pF (model.amp_gain, amp_f3db_mhz) | 3.962, 37 MHz | 3.967, 31 MHz | 3.949, 40 MHz | schematic | CI run |
| hold leakage at B, B at VREF (model.ileak_pa) | -1.8 pA | -1.7 pA | -3.1 pA | extracted | CI run |
| shunt C at a pin, 4.35 GHz, corr_term and corr_mult without corr_top's route estimates (multam.shunt_ff) | 152 fF | 149 fF | 154 fF | extracted | CI run |
| template-only term over in-phase, nominal circuit (model.ft_pct) | 0.38% | 1.01% | 0.26% | model | CI run |
| response of the model (model.r_model_mv) against the transistors | 22.01 / 21.52 mV | 21.01 / 20.77 mV | 20.33 / 19.93 mV | model / extracted | CI run |
| the same in a 14.7 ns window with 15 ns envelopes (model.wide_*) | 23.93 / 24.49 mV | 29.43 / 30.02 mV | 17.41 / 18.07 mV | model / extracted | CI run |
| sequencer through the flow: cells, make run | 34 cells, 166 s | | | routed | CI run |

## The window's close

The window closes 1.3 ns before the envelope ends. B charges toward Z through R_Z + R_S with
tau_c of about 3.5 ns and, once the envelope has passed, follows Z back toward V_Z0 for as long
as the window stays open, so the held result peaks where Z has fallen back to B. The model puts
that point 1.6 ns before a close 0.3 ns after the envelope at tt (1.5 ns at ss_cold, 1.7 ns at
ff_hot); moving the close there raised the response from 15.15 mV (CI run of commit c66b068) to 21.06 mV at tt (CI run of commit 6aa539a); it reads 21.52 mV in the CI run. A host must
give this close; the response's change when the close moves (window, extracted, CI run):

| Close moved | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ns earlier | -36.4% | -36.2% | -35.5% |
| 0.3 ns earlier | -3.1% | -3.7% | -2.3% |
| 0.3 ns later | -1.3% | -0.1% | -2.8% |
| 1 ns later | -14.2% | -10.1% | -18.6% |

Both 0.3 ns shifts lower the response at every corner, so the optimum lies within them on the
transistors too. An early close costs far more than a late one: it cuts into the envelope.

In long range the same leak acts in every later window, so a pulse's share of the held result
grows from the first to the last. In long range corr_sw bypasses most of R_S, which balances the
long range against the short one (long versus short +1.5%, +4.3%, -4.4%) and makes each window's
leak larger. The pulse weights, in-phase minus anti-phase with the echo in one window alone
(weights, extracted, CI run):

| Pulse | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | sum |
|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | 1.29 | 1.56 | 1.88 | 2.27 | 2.74 | 3.30 | 3.99 | 4.81 | 21.8 |
| ss_cold (mV) | 1.61 | 1.84 | 2.11 | 2.42 | 2.77 | 3.16 | 3.62 | 4.13 | 21.7 |
| ff_hot (mV) | 0.87 | 1.12 | 1.42 | 1.82 | 2.32 | 2.95 | 3.76 | 4.79 | 19.0 |

A host that codes its pulses sees these weights: an 8-chip code + + + - + - - + on the template
against the same code one PRF period late on the echo, whose chip products sum to zero, reads
-20.2% of the aligned result at tt (-15.2% at ss_cold, -24.7% at ff_hot) where equal weights
would give 0. Codes longer than one capture spread the weights over the chips
(detection, below).

## Headroom

Every triode core leaves triode by a few mV at the template's peaks, and VGH stands close to VDD
at the slow corner (multam, extracted, CI run; own rows triode_i1 to i4, loop_upper and
loop_lower, with the bars reasoned in spice/corr_mult.spice and spice/corr_bias.spice):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| least V_DSAT - \|V_DS\| of a triode core over a carrier period, worst core | -10.4 mV | -14.1 mV | -4.1 mV |
| VDD - VGH | 164 mV | 73 mV | 249 mV |
| \|V_DS\| - \|V_DSAT\| of VGH's shunt PMOS (of VFH's) | +84 (+150) mV | -3 (+60) mV | +155 (+219) mV |
| upper bias loop's error, XR - VREF | -1.2 mV | -1.7 mV | -0.5 mV |
| lower bias loop's error, VGL - GLR | -1.7 mV | -8.3 mV | +5.8 mV |

## Output offset and pedestals

The output carries an offset that every row differences away (in-phase minus anti-phase,
template-only minus quiet): the quiet-capture offset OUT - VREF, short range, is -40.3 mV at tt,
-14.5 mV at ss_cold and -10.9 mV at ff_hot (capture, extracted, CI run); over 30 mismatch samples
at tt its mean is -32.7 mV and its sigma 37.6 mV (42.0 mV in long range), set by the two bias
chains' small replicas against Z's self-found level. OUT stays inside the amplifier's linear
range (0.25 V to VDD - 0.25 V) at every readout of every sample with at least 521 mV to spare
(row out_in_range_samples). A host subtracts a quiet (or echo-free calibration) capture.

The pedestal at B of a quiet capture, short range (swreset, drawn switch and bank with the multiplier behind Z, CI run):

| Step at B | tt | ss_cold | ff_hot |
|---|---|---|---|
| RST's fall | -8.5 mV | -6.8 mV | -10.8 mV |
| the window's opening and conduction, with V_Z0 - VREF | +10.3 mV | +12.9 mV | +20.4 mV |
| the window's close | -11.2 mV | -8.8 mV | -11.9 mV |
| net, RST's fall to after the window | -9.5 mV | -2.8 mV | -2.2 mV |

At OUT these are four times as large. The architecture's budget of 5 mV a step is missed
(signoff/pending, budget/pedestal; docs/failures.md 27); no row depends on it.

## Noise (model, estimate from .noise)

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
noise is an estimate: the .noise spectra of the multiplier (short-circuit current at Z, inputs
quiet), the window path and the reset, and the amplifier, taken through the capture's own
windowed transfer function from 1 kHz, beside kT/C (model bench, CI run):

| One short capture, at OUT, rms | tt | ss_cold | ff_hot |
|---|---|---|---|
| total | 1119 uV | 894 uV | 1124 uV |
| multiplier | 1022 uV | 790 uV | 1001 uV |
| window path | 96 uV | 82 uV | 115 uV |
| reset (sampled at B) | 39 uV | 45 uV | 34 uV |
| amplifier | 443 uV | 409 uV | 497 uV |
| kT/C_B through the window, for comparison | 42 uV | 49 uV | 37 uV |

The multiplier's part is the noise of corr_bias's four bias lines reaching the gates: with the
lines fed from noiseless sources it falls to 104 uV and the total to 467 uV at tt (make
model-records at commit 3fed2cc, docs/model_records.md; docs/failures.md 29). One capture's
in-phase minus anti-phase response of 21.52 mV thus stands about 14 times above the rms noise of
the difference of two independent captures (an upper bound: slow noise common to two captures
close in time cancels in their difference). The spectra are in docs/model_records.md:

![noise](plot_noise.png)

## Detection over code-modulated trains (model)

The template of each pulse carries a chip of a +/-1 m-sequence, the echo the same code delayed;
eight pulses make a long capture; a host adds L captures (8 L pulses), each less an echo-free
calibration capture (docs/model.md says exactly how). At tt, Pfa = 1e-3 (make model-records at
commit 3fed2cc, docs/model_records.md):

| Code | Echo at the pin for Pd = 0.5 | for Pd = 0.9 | Sum at 1 chip offset over the sum at 0 |
|---|---|---|---|
| 127 chips (x^7 + x^6 + 1) | 406 uV | 574 uV | -0.79% |
| 1023 chips (x^10 + x^7 + 1) | 190 uV | 269 uV | -0.10% |

![detection](plot_detection.png)

## Plots

A capture at tt (CI run, `make plots`): OUT - VREF and B - VREF through an in-phase and then an
anti-phase short-range capture, with the readouts shaded, and WIN. The quiet offset and the
pedestals show as the levels the two captures share; the response is their difference.

![capture](plot_capture.png)

Response against echo amplitude at tt, transistors (whole-circuit captures, extracted core) and
the model (make model-records at commit 3fed2cc; docs/model_records.md): the model is within
+1.7% to +3.0% from 12.5 to 200 mVpp, +6.0% at 400 mVpp; the ratio of the responses to 100 and
50 mVpp is 1.997 (transistors).

![linearity](plot_linearity.png)

S11 of each pin against frequency, PD low, the other pins terminated (s11, extracted, CI run,
`make plots`); `make touchstone` writes one-port Touchstone files of each pin at each corner from
the same records into build/touchstone (generated, not committed):

![s11](plot_s11.png)

Wake-up: the response of a capture whose window opens d after PD falls, at ss_cold (wakeup,
extracted, CI run, `make plots`); within 1% of its value at d = 2 us from 175 ns:

![wakeup](plot_wakeup.png)

Layout of the core (`make layout-png`): corr_mult (the triode quad common-centroid, 6847 um2),
corr_sw (1110 um2), corr_term (2850 um2, one of four), corr_bank (28292 um2):

![corr_mult](layout_corr_mult.png) ![corr_sw](layout_corr_sw.png)
![corr_term](layout_corr_term.png) ![corr_bank](layout_corr_bank.png)

## Sequencer (corr_seq)

rtl/corr_seq.sv: RST is an asynchronous clear and load; after it, EN is high until 1 (short) or
8 (long) rising CLK edges have counted, then EN falls and DONE rises; PD clears everything, so no
output is unknown from power-on, also where PD or RST is held high from time zero with no edge
(the count's clear comes from always_comb, which runs at time zero). In the CI run: the
self-checking bench against its reference model (12 directed cases and 8 fixed-seed random
sequences, EN, SEL and DONE compared after every input change and CLK edge, RST falling 40.1 to
40.9 ns after a CLK edge) read 0 failures, the reset test (eight copies, PD, RST or both high
from time zero among them) 0 unknown output bits (Icarus); in the whole circuit (d_cosim) EN
passed 1 and 8 windows at every corner. Through the stock
OpenROAD flow on sky130hd (flow/flow.py, flow/corr_seq.sdc: CLK at 125 ns, RST, RANGE and PD
constrained against CLK from the architecture's timing, so that recovery and removal are timed),
34 cells routed with 0 DRC and antenna violations; worst setup slack 3.97 ns (slow corner, ss
1.60 V 100 C, max RC; PD's assumed margin at the latch armed) and hold slack 0.30 ns (fast
corner, ff 1.95 V -40 C, min RC), each with a 5% derate. The flow reads the RTL with Yosys's own
SystemVerilog reader (docs/failures.md 30); the flow bench proves the routed netlist equal to the
RTL and runs the logic bench's programs on it.

## Power

Active power over a short capture (VDD, VREF and IREF, RST to readout): 1.234 mW at tt (limit 4
mW; capture, extracted, CI run). Power-down current (VDD and VREF, PD high, IREF off): 0.827 uA
at ff_hot (limit 2 uA; pdcurrent, extracted, CI run); the architecture's budget of 0.5 uA is
missed (signoff/pending, budget/pd_current). corr_bias takes 112 uA at tt with IREF, over its
budget of 100 uA (budget/bias_current).

## Open items

signoff/pending lists what is not met: one own row missed at a crossing of the ranges (corr_sw's
tau_c at ss, 1.71 V, 85 C with res and cap high, 5.165 ns against 5 ns; docs/crossings.md), the
parts not built (corr_amp and corr_bias drawn, the macro, the style pass and the review table as
doc/design_review.rst) and seven architecture budgets whose limits are met (corr_bias's
current, the amplifier's phase margin, VREF's load, power-down current, switch leakage, bias
settling, pedestal). docs/review.md is the review table, docs/failures.md the design failures,
docs/samples.md the mismatch samples at every CI corner.
