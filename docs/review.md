# Review table

The findings of the plan's design review (shared design-review.md, R1 to R7) and the cases of
later reviews, each with the test or run of this project that shows it. Rows and figures are
signoff's (`signoff run signoff/correlator.toml`); "own row" is a row of the project's own in
signoff/correlator.toml, not locked. What is not built yet says so and stands in
signoff/pending.

| # | Finding | Test or run that shows it | State |
|---|---|---|---|
| R1 | Gain budget: A_m at the pins, not at the gates; coupling loss; 0.3 ns window tail | bench multam (corr_mult driven through four corr_term from 50 ohm, biased by corr_bias) prints am_v at 4.35 GHz referred to the pins; own rows mult_gain_tt (>= 7.5 /V at tt) and mult_gain (>= 6 /V at every corner), on the extracted multiplier and terminations; corr_mult.toml's row mult_gain; locked row response (capture.response_mv) on the extracted core; the tries on the bias for the drawn multiplier (docs/failures.md 19, docs/attempts/mult_gain.md) | built on the extracted core; the response is met at every corner, A_m's own rows stand open in signoff/pending (7.25 /V at tt, 5.86 /V at ff_hot, CI run of commit c66b068); the model bench takes A_m with Z loaded as in a capture too (7.64 /V at tt) and predicts the response within +0.08 to +0.79% (locked row model_agreement) |
| R2 | Long range drifts out at ff_hot | locked row long_vs_short (longrange.long_short_pct) at every corner; window 1.0 ns lead, 0.3 ns tail in meas/timing.py; B7's trim unit C_T re-sized from the extracted switch and bank (spice/corr_bank.spice, docs/failures.md 25, 26); swreset prints bank_ratio, all that B holds in long over short range, own row bank_ratio (8 +/- 1%) at every corner; corr_bank.toml's row bank_ratio on the bank alone | built on the extracted core |
| R3 | Synchronous reset release loses the first count | rtl/corr_seq.sv clears and loads asynchronously on RST; the top-level runs count the windows that EN passes: own rows windows_short (capture, = 1) and windows_long (longrange, = 8) at every corner; bench seq (sequencer alone in d_cosim): own rows seq_windows_short, seq_windows_long; WIN recurs every PRF period and the readout follows the first window that must not be captured (meas/plans.py); bench logic (bench/logic/, meas/logic.py): self-checking Icarus bench against a reference model written from the architecture's text, RST's fall at 39.0 to 39.8 ns after a CLK edge, locked row logic_bench (0 failures); planted fault tests/faults/seq_sync_release.patch (RST released through a flop on CLK) fails it | built |
| R4 | d_cosim bridges double-count and under-drive; SEL unknown before the first RST | adc_bridge with in_low = in_high = vdd/2, dac_bridge 0 / vdd with unknown low and 100 ps edges, every delay set (spice/corr_top.spice); PD clears count, EN, SEL and DONE; own rows windows_long (= 8), seq_unknown_bits (= 0); locked row logic_reset (bench logic's power-on run in Icarus: EN, SEL, DONE known after PD, with PD seen as an edge and as a level from time zero); locked row pd_current at ff_hot | built |
| R5 | Power-down current could pass by its sign | meas/extract.py pd_current_ua = mean(-I(VDD)) + mean(abs(I(VREF))) and refuses a mean(-I(VDD)) below -1 nA; pytest cases test_pd_current_of_known_leaky_record, test_pd_current_wrong_sign_raises, test_post_pdcurrent_wrong_sign_prints_no_figure; power_mw from -V.I (test_power_known_answer); response kept signed (test_response_known_answer_and_both_orderings_of_runs) | built |
| R6 | Reset too weak for the long-range bank | bench b2b at ss_cold: a fresh in-phase long capture, an anti-phase one, then an in-phase one right after it; own row back_to_back (within 1% of the response); bench swreset prints the reset residue from 50 mV (resid_uv) | built |
| R7 | CI time | .ci/run prints its wall time; S11 and the wake-up grid run one ngspice a deck side by side (meas/runner.py); PWL vertices across the pulses only (meas/stimulus.py) | built; .ci/run also prints the model bench's and the flow's own times (CI run of commit c66b068: 902 s in all, the model 154 to 176 s a corner and the flow 195 s inside correlator's 805 s) |
| W1 | Wake-up captures 150 ns apart are read after the next capture replaced them | the wake-up plan spaces the captures of one transient 375 ns apart, so each is read 100 ns after its second window and before the next capture's RST rises; 15 transients with PD falling 25 ns apart fill the 25 ns grid, each in both polarities (meas/timing.py, meas/wakeup.py); own row wake_read_before_reset (wakeup.read_margin_ns, the least time from a readout to the next RST, at least 1 ns: 79.42 ns by the plan); pytest test_wake_plan_fills_the_grid checks the grid and the order of readout and reset for every transient, and test_plans_read_each_capture_before_the_next_reset every other bench; the stimulus writer refuses a plan that breaks the order (meas/plans.py check) | fixed |
| L1 | Quiet offset over mismatch; pedestal steps | the capture bench adds a quiet capture and prints quiet_offset_mv at every corner (stretch row quiet_offset, no bar); the feedthrough transient adds an anti-phase and a long-range quiet capture, and prints per sample quiet_offset_mv and quiet_long_offset_mv (stretch rows quiet_offset_mean, quiet_offset_sigma, quiet_long_offset_sigma over 30 samples, no bar) and out_margin_mv, OUT's least distance from the amplifier's linear range 0.25 V to VDD - 0.25 V over all five readouts, short and long range: own row out_in_range_samples (>= 0 in every sample) and out_in_range on longrange at every corner; swreset prints rst_step_mv, open_step_mv, close_step_mv beside ped_total_mv and ped_mv (stretch rows pedestal_*); pytest test_post_feedthrough_known_answer, test_out_margin_is_negative_outside_the_linear_range | built; the pedestal over its 5 mV budget stands in signoff/pending (budget/pedestal) |
| L2 | Stability of corr_bias's loops not shown | corr_bias is corr_bias_core with its two OTAs' sense inputs brought out; bench biasloop breaks each loop there as amploop breaks the amplifier (Middlebrook), under the product's load (corr_mult, four corr_term), and steps each line (the lower loop's reference through its break, VREF for the upper); own rows bias_pm_lower, bias_pm_upper (>= 60 deg) and bias_overshoot (<= 10%) at every corner. It found the upper loop railed at ff_hot and the lower one at 43 deg (docs/failures.md 17, 18), both fixed | fixed |
| L3 | Shunt capacitance per pin has no row | own row pin_shunt on multam.shunt_ff (<= 350 fF) at every corner, on the extracted terminations (the bench's bottom-plate estimate removed); corr_term.toml prints shunt_ff beside its S11 row | built on the extracted terminations |
| L4 | The response over mismatch is not run | the feedthrough transient's anti-phase capture gives response_mv per sample; own row response_samples (>= 10 mV in each of 30 samples at tt) | built |
| L5 | S11 of a descending sweep refused with a false message | meas.extract.s11_db sorts the sweep by frequency, refuses a frequency given twice and a band not covered, in either order; pytest test_s11_either_order_of_the_sweep_gives_one_figure, test_s11_repeated_frequency_raises, test_s11_descending_sweep_short_of_the_band_raises | fixed |
| M1 | Bias replicas outside their model at ff | corr_bias's replica cores built from separate w=2 nf=1 units (the w=4 nf=2 devices were refused outside ngspice's hsa mode, docs/failures.md 32); command bench devices (meas/devices.py) gives every kit device shape of the simulated netlists (signoff's netlist of the run, spice/, bench/) one .op without ng_nomodcheck, with signoff's settings and in ngspice's own mode; own row devices_refused (<= 0) at every corner; pytest tests/test_devices.py; the ff_hot figures rerun (failures 32) | fixed |
| M2 | Headroom at ss_cold not shown | multam prints VDD - VGH, each line's shunt PMOS margin, the two bias loops' errors and each triode core's least V_DSAT - \|V_DS\| over a carrier period; layout/pex.py names the merged transistors after the schematic (XMT1..4), tested in tests/test_pex.py; own rows triode_i1..i4 (>= -20 mV, reasoned in spice/corr_mult.spice) and loop_upper, loop_lower (within 15 mV, reasoned in spice/corr_bias.spice); stretch rows vgh_room, drive_* | built; every core leaves triode by a few mV at the template's peaks (failures 40), within its bar |
| M3 | A_m's own rows open | the fourth and fifth tries in docs/attempts/mult_gain.md; multam, mult_cell; feedthrough rerun over 30 samples | fixed by the fifth try (every device of corr_mult and the replicas in 4 um fingers): own rows mult_gain_tt and mult_gain and corr_mult.toml's row met (figures in N1's row) |
| M4 | The IP is not a drawn macro | not built here | open (signoff/pending drawn/corr_amp, drawn/corr_bias, macro/corr_core) |
| M5 | A row computed from constants | wake_read_before_reset reads RST's rises from the wake-up records and each capture's readout (meas/post.py read_margin); pytest test_read_margin_comes_from_the_record, test_post_wakeup_from_records | fixed |
| M6 | The sequencer's power-on in RTL simulation | the count's clear from always_comb (rtl/corr_seq.sv); the reset test's eight copies start with PD, RST or both high from time zero with no event and a late clock (locked rows logic_reset, logic_bench); the flow bench proves the routed netlist equal to the RTL and runs the logic bench on it; tests/faults/seq_sync_release.patch rebased (failures 35) | fixed |
| M7 | The window closes past the response's peak; unequal pulse weights | the window closes at the model's optimum at tt (meas/timing.py, failures 33); bench window prints the response's change for -1, -0.3, +0.3, +1 ns shifts of the close at every corner (stretch rows close_*), which confirms the optimum on transistors; command bench weights prints the eight pulse weights and the shifted 8-chip code's sidelobe (stretch rows pulse_weight_1..8, code_sidelobe); long versus short mended in corr_sw (failures 34); the datasheet states the timing and the weights | fixed |
| M8 | The model's window is only the measured one | g(t) from the measured edges for any width; the model's range stated in docs/model.md and refused outside; the model bench's wide-window capture (own row model_wide_window, within 10%); tests in tests/test_model.py (failures 36, 37) | fixed |
| M9 | The README's first command fails on a fresh clone | the capture target builds the layouts and extractions; .ci/run starts with `make demo` on its clean clone (failures 38) | fixed |
| M10 | The crossings were never run | `make crossings` (meas/crossings.py, tests/test_crossings.py) runs each block's shortest bench, the response, S11 and the long range once at five crossings, configurations generated under build/crossings; the table is docs/crossings.md | run again at commit 822e6e9: one miss (N-X3), listed in signoff/pending |
| M11 | Project files name issues | not done here | open (style pass) |
| M12 | Block benches with stand-ins for their neighbours | see N2 | fixed with N2 in the benches; open in the model's block decks (review/M12 in signoff/pending) |
| M13 | The specification's style and review table | not done here | open (doc/design_review.rst) |
| N1 | The planted bias fault shows in no figure of the model; A_m can collapse with CI green | A_m's rows met by the fifth try, so own row mult_gain (multam.am_v >= 6 /V at every corner), a figure the model takes from its block decks, gates; tests/faults/bias_reference_finger.patch is aimed at it, with loop_lower as a second [[fault]] entry on the same patch (signoff/correlator.toml); guard rows z0_offset_tt and z0_offset (V_Z0 - VREF within 30 mV at tt and 60 mV at every corner) | fixed: the fault is caught by mult_gain at tt and ff_hot and by loop_lower at ss_cold (CI's faults check; figures in the patch's text) |
| N2 | Block benches stand in for their neighbours | sw_cell, swreset and the model's sw_p and sw_c decks drive Z from the multiplier itself (corr_mult through four corr_term on quiet 50 ohm, corr_bias); term_cell loads the termination with a template pin's own gates; swreset, amploop, multam, biasloop, biaswake, multft, mult_cell, sw_cell and term_cell feed corr_bias's IBA into a corr_amp; a test holds every bench's copy of a corr_top estimate to corr_top's value (tests/test_model.py); figures moved are named in the benches' commits and failures 48 to 50 | fixed in every bench and in sw_p; the model's other block decks still feed or sink IBA through ideal sources (signoff/pending, review/M12); tau_c now misses at one crossing (N-X3 below) |
| N3 | The pending list incomplete and stale | stretch rows bias_settle and bias_current (biaswake) and switch_leakage (model.ileak_pa at ff_hot), so CI reruns them; budget rows for the amplifier's margin, corr_bias's current and VREF's load; every budget row quotes a run of this design (signoff/pending) | fixed |
| N4 | VREF's load breaks the pin table | corr_sw's reset gate driven by a NOR2 of RST and PD, so B sits at VREF through power-down (failures 47); own row wake_out_in_range (OUT inside the amplifier's range from PD's fall to the first RST, wakeup at ss_cold); stretch rows vref_load_start, vref_load_rest, vref_load_read (capture, every corner) and vref_load_wake; the pin table in docs/datasheet.md states each | fixed for a host that holds PD high at power-up; VREF's load over 1 uA at rest and at a full-scale OUT stays in signoff/pending (budget/vref_load) |
| N5 | The response's count check skipped the anti-phase capture | meas/post.py capture and longrange read every capture through checked(); pytest test_post_refuses_a_second_window_in_the_anti_phase_capture (both benches) | fixed |
| N6 | The sequencer's timing stated three ways | not done here | open (with the style pass) |
| N7 | A mismatch sample without an operating point | corr_bias's replica pockets written as the kit diodes' capacitance at each pocket's least reverse bias (the area=0 diodes were open circuits, failures 41); `make samples` (meas/samples.py, tests/test_samples.py) ran the feedthrough bench's 30 samples at tt, ss_cold and ff_hot, record in docs/samples.md | fixed: 0 of 90 samples failed (`make samples` at commit b8141fe, docs/samples.md; 0 of 90 at commit 409f25b before the fifth try), and sample 26 at ss, 1.71 V, 85 C runs (commit e6fdc7c) |
| N-X1 | bias_overshoot missed at the crossing ss_cold_rclow (12.97%) | the bias loops' dominant capacitors larger (failures 44); configuration signoff/crossing.toml keeps that corner with biasloop and swreset, so CI runs it | fixed: 8.76% there (signoff/crossing.toml in the CI run of commit 6425517, SIGNOFF PASS) |
| N-X2 | bank_ratio missed at the crossing ss_cold_rclow (7.914) | swreset reads B's capacitances by .ac (the ramp read the range gate, failures 48) and the trim C_T is centred on that reading; margin in fF in spice/corr_bank.spice; kept in signoff/crossing.toml | fixed: 7.946 there (the same run); corr_bank.toml's own band follows the bank's new design value, 8.302 +/- 1% |
| N-X3 | tau_c misses 5 ns at the crossing ss_hot_lv once Z is the real multiplier | sw_cell at the crossing (failures 50); `make crossings` at commit 822e6e9 (docs/crossings.md: 5.165 ns, the only miss of 215 figures) | open in signoff/pending (crossing/tau_c) |
| N-X4 | The pockets' junction estimates used another diode's grading and zero-bias sidewalls | layout/pex.py and corr_top.spice's CJ* from the kit's pw2dn and ps2dn at their bias (failures 46); tests/test_pex.py known answers from the kit diode's .ac | fixed |
| N-X5 | The upper flipped followers' input devices run in triode at ff_hot, so VGH depends on its shunt's V_GS | found while mending bias_overshoot (failures 45): halving VGH's shunt moved VGH by -13 mV and I1's triode margin from -3.7 to -17.3 mV at ff_hot | open: no row fails (triode_i1..i4 and loop_upper hold at ff_hot in the CI run of commit 6425517); a change to VGH's or VFH's shunt must be run at ff_hot |
| D1 | Datasheet figures hold under conditions it did not name | the pin table's IREF and VREF rows, the inputs' EMF, the timing's 50% points, back_to_back's ideal VREF and pin_shunt's cells, in docs/datasheet.md, the README and meas/datasheet.py | fixed in the documents |
| P4 | The A_m try on model-refused replicas | the replica units and the device check landed first (commit 8cb2182); the try started from them | fixed |
| P5 | V_DSAT cannot be probed by name on an extraction | layout/pex.py --schematic names merged devices after the schematic | fixed |
| P6 | The logic fault's patch and the RTL repair touch the same lines | tests/faults/seq_sync_release.patch rebased with the repair; caught by logic_bench | fixed |
| P9 | The crossings sized as every combination | five named crossings only, configurations generated under build/, iref_ua following the res corner | fixed |
| P10 | The crossings run while the sizes move | the crossings ran after the A_m try, the window's close and the long range's mend were joined | fixed |
| P1, P2, P3 | Drawing corr_amp and corr_bias and the macro: the loop benches' break points, the route estimates, the estimates' comparison | not done here | open, with M4 |
| P7, P8, P11 | The style pass, term_cell's neighbour, the documents' move | not done here | open, with M11 to M13 |
