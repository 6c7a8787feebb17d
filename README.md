# OkeStackCorrelator

The pulse correlator of a coherent UWB impulse-radar receiver, on SKY130 at 1.8 V (1.71 to
1.89 V, 0 to 85 C). It multiplies the amplified echo by the transmit template in a
current-reused stacked four-quadrant multiplier (after "Current-Reused Single-Ended
Current-Output Multiplier as a Core Circuit in a UWB Pulse Detector", Yuwono, Jeong, Han, Lee),
integrates the product current on a switched MIM bank during a window, and amplifies the held
result by 4. One pin selects the range: a single 4 ns pulse on a 4.35 GHz carrier (short), or
eight pulses at 8 MHz PRF on eight times the capacitance (long). It is product IP: hand-written
SPICE cells, plain ngspice benches, a SystemVerilog sequencer run in ngspice's d_cosim, and
measurement code with tests.

```
ECHO_P/N --[corr_term x2]--+      VFH VFL VGH VGL           RST WIN          VREF
                           v        ^  ^  ^  ^               |   |             |
TMPL_P/N --[corr_term x2]--> [corr_mult] --Z--> [corr_sw: R_S, window TG]--B--+--> [corr_amp x4] --> OUT
                              stack current      |  reset NMOS to VREF   |      (INP=B, return VREF)
IREF --> [corr_bias] --biases--^                 |  range TG B--B7       |
PD ------^   |  IBA --> corr_amp                 EN SEL  [corr_bank: C_U at B, 7 C_U + trim at B7]
CLK RANGE PD --> [corr_seq (RTL, d_cosim)] --EN SEL DONE
```

| Cell | File | Layout | What it is |
|---|---|---|---|
| corr_term | spice/corr_term.spice | layout/corr_term.tcl | 50 ohm res_generic_po termination, two 2 pF MIM couplings (two sub-units each) to an upper and a lower gate |
| corr_mult | spice/corr_mult.spice | layout/corr_mult.tcl | four follower-plus-triode sub-circuits, (I1+I3) stacked on (I2+I4), every NMOS in its own deep n-well; the triode quad common-centroid |
| corr_bias | spice/corr_bias.spice | schematic | IREF mirror, replicas of the multiplier's halves making VGH, VGL, VFH, VFL in two OTA loops; IBA for the amp |
| corr_sw | spice/corr_sw.spice | layout/corr_sw.tcl | R_S in two parts, the one on the bank side bypassed in long range, the window gate WIN.EN.not(RST or PD), the reset switch to VREF (on with RST or PD), the range gate B-B7 |
| corr_bank | spice/corr_bank.spice | layout/corr_bank.tcl | cap_mim_m3_1 units of 2 x 2 sub-units in a ring of dummies: C_U at B, seven C_U and a trim unit at B7 |
| corr_amp | spice/corr_amp.spice | schematic | NMOS-input two-stage Miller op-amp at a gain of 4, feedback to VREF |
| corr_top | spice/corr_top.spice | | the IP: the six cells, the sequencer between its bridges, marked estimates of the routes between cells and of the pockets' junctions on ports |
| corr_seq | rtl/corr_seq.sv | | arms the window for 1 or 8 PRF periods after RST, then DONE |

Layouts of the drawn cells (docs/layout_CELL.png, written by `make layout-png`):

![corr_mult](docs/layout_corr_mult.png) ![corr_sw](docs/layout_corr_sw.png)
![corr_term](docs/layout_corr_term.png) ![corr_bank](docs/layout_corr_bank.png)

## Results

From .ci/run in a clean clone of commit 6425517 on 2026-12-21, with an empty HOME: `make demo`
printed the response at tt, 172 tests passed; wall time 1691 s on 8 cores, the first minutes
shared with another simulation (correlator 1474 s, corr_sw 359 s, crossing 359 s, corr_mult
139 s, corr_bank 58 s, corr_term 23 s, side by side; inside correlator's run the model bench took
280, 280 and 274 s at tt, ss_cold and ff_hot and the flow 166 s); build/signoff/NAME/spec/values.csv
of that run. Verdicts: SIGNOFF PASS for every configuration (correlator, corr_mult, corr_term,
corr_bank, corr_sw and crossing). The datasheet, docs/datasheet.md, has every row with its min,
typical and max and the view it ran on, the further figures, VREF's load, the window's close and
the long range's pulse weights, noise and detection from the model, and the plots.

"Extracted" means the drawn cells (corr_mult, corr_term, corr_bank, corr_sw) ran as their
extracted netlists (the project's own for corr_mult and corr_sw: `make extract`) with corr_amp
and corr_bias as schematics and corr_top's marked estimates of the routes between cells; signoff
labels such runs "schematic" in values.csv, since two cells are not drawn. Rows marked (own) are
the project's, not the specification's.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| response: in-phase minus anti-phase, short range | >= 10 mV | 21.52 mV | 20.77 mV | 19.93 mV | extracted |
| response_typical | >= 10 mV | 21.52 mV | | | extracted |
| feedthrough: template only, mean -/+ 3 sigma, 30 samples | within +/-25% | -6.41% / +6.26% | | | extracted |
| s11: worst pin, 4.09 to 4.61 GHz | <= -10 dB | -18.42 dB | -17.60 dB | -17.76 dB | extracted |
| wakeup: PD falling to a settled capture | <= 250 ns | | 175 ns | | extracted |
| pd_current: VDD and VREF in power-down, IREF off | <= 2 uA | | | 0.827 uA | extracted |
| long_vs_short: eight pulses against one | within +/-15% | +1.46% | +4.28% | -4.41% | extracted |
| active_power | <= 4 mW | 1.234 mW | | | extracted |
| model_agreement: model against the transistors, in-phase minus anti-phase | within +/-10% | +2.25% | +1.17% | +2.01% | model against extracted |
| amp_phase_margin: gain of 4, 2 pF | >= 60 deg | 67.3 deg | 70.8 deg | 64.1 deg | schematic (corr_amp, its IBA from corr_bias) |
| logic_bench, logic_reset: failures and unknown output bits of the sequencer in Icarus | <= 0 each | 0, 0 | | | RTL |
| flow_violations, flow_setup, flow_hold: stock OpenROAD flow, worst of its slow and fast corners, 5% derate | 0, >= 0 ns, >= 0 ns | 0, 3.97 ns, 0.30 ns | | | routed (sky130hd) |
| linearity (stretch): 100 over 50 mVpp echo | 1.8 to 2.2 | 2.000 | 1.999 | 1.999 | extracted |
| droop (stretch): 1 us hold at 85 C | <= 10% | 0.0028% | 0.0024% | 0.0024% | extracted |
| mult_gain_tt, mult_gain (own): A_m at the pins, 4.35 GHz, Z held | >= 7.5 /V tt, >= 6 /V | 7.58 /V | 8.69 /V | 6.21 /V | extracted |
| z0_offset_tt, z0_offset (own): V_Z0 - VREF, Z open | within +/-30 mV tt, +/-60 mV | 1.7 mV | 9.3 mV | 14.1 mV | extracted |
| model_wide_window (own): the model in a 14.7 ns window with 15 ns envelopes | within +/-10% | -2.27% | -1.97% | -3.64% | model against extracted |
| devices_refused (own): device shapes the kit's model refuses | <= 0 | 0 | 0 | 0 | every shape of the netlists |
| triode_i1 to i4 (own): least V_DSAT - \|V_DS\| of a core over a carrier period, worst core | >= -20 mV | -10.4 mV | -14.1 mV | -4.1 mV | extracted |
| loop_upper, loop_lower (own): the bias loops' errors | within +/-15 mV | -1.2, -1.7 mV | -1.7, -8.3 mV | -0.5, +5.8 mV | schematic bias, extracted load |
| wake_out_in_range (own): OUT to the amp's range from PD's fall to the first RST | >= 0 mV | | 100 mV | | extracted |
| close_m0p3, close_p0p3 (no bar): the response's change for the close 0.3 ns earlier, later | | -3.1%, -1.3% | -3.7%, -0.1% | -2.3%, -2.8% | extracted |
| pulse_weight_1 .. 8 (no bar): the long range's pulse weights, first and last | | 1.29, 4.81 mV | 1.61, 4.13 mV | 0.87, 4.79 mV | extracted |
| code_sidelobe (no bar): 8-chip code against its echo one PRF late | | -20.2% | -15.2% | -24.7% | extracted |
| response_samples (own, L4): every one of 30 samples | >= 10 mV | 19.06 to 24.04 mV | | | extracted |
| out_in_range_samples (own, L1): OUT to the amp's linear range, 5 readouts, 30 samples | >= 0 mV | 521 to 626 mV | | | extracted |
| out_in_range (own, L1): longrange readouts | >= 0 mV | 599 mV | 578 mV | 650 mV | extracted |
| quiet offset OUT - VREF (L1, no bar): short range | | -40.3 mV; mean -32.7, sigma 37.6 mV over 30 samples | -14.5 mV | -10.9 mV | extracted |
| quiet offset, long range (L1, no bar): sigma over 30 samples | | 42.0 mV | | | extracted |
| pedestal steps at B (L1, no bar): RST's fall / window open / window close / net | | -8.5 / +10.3 / -11.2 / -9.5 mV | -6.8 / +12.9 / -8.8 / -2.8 mV | -10.8 / +20.4 / -11.9 / -2.2 mV | extracted (switch, bank, multiplier) |
| VREF's load (no bar): at rest / at a readout / before the first RST with PD low from power-on | | 1.01 / 1.28 / 20.5 uA | 0.33 / 0.57 / 17.5 uA; 0.79 uA after PD's fall | 0.31 / 0.59 / 0.29 uA | extracted |
| bias_settle, bias_current (no bar): corr_bias's settling after PD falls, its current | | 94 ns, 112.4 uA | 177 ns, 98.6 uA | 119 ns, 126.9 uA | schematic bias, extracted load |
| switch_leakage (no bar): leakage from B, window closed, B at VREF +/- 10 mV | | | | -3.1 pA | extracted |
| bias_pm_lower, bias_pm_upper (own, L2) | >= 60 deg | 95.8, 77.2 deg | 91.9, 78.8 deg | 85.6, 81.3 deg | schematic bias, extracted load |
| bias_overshoot (own, L2): worst line | <= 10% | 0.1% | 2.9% | 0.3% | schematic bias, extracted load |
| pin_shunt (own, L3): corr_term and corr_mult without corr_top's route estimates | <= 350 fF | 152 fF | 149 fF | 154 fF | extracted |
| bank_ratio (own, R2): long over short at B, by .ac | 8 +/- 1% | 8.007 | 8.016 | 7.989 | extracted |
| windows_short, windows_long (own) | 1, 8 | 1, 8 | 1, 8 | 1, 8 | extracted |
| back_to_back (own): VREF ideal; with VREF from 100 ohm a short capture right after a long one misses the 1% bar at ff_hot | within +/-1% | | -0.0052% | | extracted |
| wake_read_before_reset (own): RST's rises read from the wake-up records | >= 1 ns | | 81.02 ns | | extracted |
| seq (own): windows and unknown bits | 1, 8, 0 | 1, 8, 0 | | | RTL (d_cosim) |

The drawn cells alone (signoff/CELL.toml, kind analog: DRC in KLayout and Magic, LVS and
extraction passed for each; figures from their extracted netlists in the same run, each cell's
bench with its real neighbours):

| Cell | Row | Limit | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| corr_mult | mult_gain: A_m at the pins, through corr_term and corr_bias | >= 6 /V | 7.60 /V | 8.71 /V | 6.22 /V | 6847 um2 |
| corr_term | term_s11: a template pin, loaded by the multiplier's gates | <= -10 dB | -19.02 dB | -18.17 dB | -18.21 dB | 2850 um2 |
| corr_bank | bank_ratio: (C_B + C_B7) / C_B, bank alone | 8.302 +/- 1% | 8.283 | 8.286 | 8.281 | 28292 um2 |
| corr_sw | tau_c with the bank, Z from the multiplier | 2.8 to 5 ns | 3.63 ns | 4.74 ns | 2.90 ns | 1110 um2 |

signoff/crossing.toml keeps the crossing ss, 1.71 V, 0 C with res and cap low as a corner:
bias_overshoot 8.76% (<= 10%) and bank_ratio 7.946 (7.92 to 8.08) in the same run. The crossings
of the specification's ranges (slow and cold at 1.89 V, fast and hot at 1.71 V, the passives
against the transistors, slow at 1.71 V and 85 C) ran once outside CI (`make crossings` at commit
822e6e9, docs/crossings.md): of 215 figures one missed, corr_sw's tau_c at ss, 1.71 V, 85 C
(5.165 ns against 5 ns), listed in signoff/pending; the least response there is 16.07 mV. `make
samples` ran the feedthrough bench's 30 mismatch samples at each CI corner once (commit b8141fe,
docs/samples.md): none of the 90 failed.

Planted faults, each caught in that run: tests/faults/amp_miller_cap.patch (corr_amp's Miller
capacitor a decade small; amp_phase_margin fails), tests/faults/bias_reference_finger.patch
(corr_bias's reference diode with one finger: every bias current doubles and A_m, the model's
gain, falls; mult_gain fails at tt and ff_hot, and the second entry, loop_lower, at ss_cold),
tests/faults/seq_sync_release.patch (the sequencer's RST released through a flop on CLK;
logic_bench fails) and tests/faults/mult_body_contacts.patch (corr_mult's body contacts left off
in its layout script; LVS fails).

The model (model/, docs/model.md) takes its parameters at each corner from block simulations of
the same netlists and predicts the capture's response; its records too long for CI (linearity
sweep, detection over code-modulated trains, noise spectra) are make targets whose results are in
docs/model_records.md. In short, at tt (make model-records at commit 3fed2cc, whose
local changes were to documents only): one capture's noise at OUT 1.12 mV rms (an estimate from
.noise, mostly corr_bias's bias lines, docs/failures.md 29); Pd = 0.5 at Pfa = 1e-3 for an echo
of 406 uV (127-chip code) and 190 uV (1023-chip code).

Known limits of the extraction: Magic counts every MIM about 4.4% high (metal4 over metal3
under the MIM taken as wiring, docs/failures.md 25), and extracts the deep n-well pockets as
overlap capacitance only, which layout/pex.py completes on corr_mult's inner nodes and
corr_top.spice on the ports (marked estimates); wire resistance is not extracted.

What is not met stands in signoff/pending, which CI prints; the review table is docs/review.md,
the design failures are in docs/failures.md and the tries on A_m in docs/attempts/mult_gain.md.

## Use

On a fresh machine of this kind (ngspice with d_cosim, Icarus, Magic, Netgen, KLayout, OpenROAD
with its flow scripts in FLOW_HOME, Yosys, the sky130A kit under PDK_ROOT and the `signoff`
command on PATH), from the repository's root:

    make demo        # .venv from requirements.txt, builds the RTL, stimuli, layouts and
                     # extractions, then a short-range capture at tt:
                     # prints response_mv, power_mw and windows_short
    make layout      # the drawn cells' views from layout/*.tcl (build/layout, never committed)
    make extract     # the project's own extractions of corr_mult and corr_sw (build/extracted)
    make logic       # the sequencer's bench in Icarus (build/logic): prints failures, unknowns
    make flow        # the sequencer through the stock OpenROAD flow on sky130hd (build/flow):
                     # prints violations and the slack of the slow and fast corners
    make model-records  # the model's long records at tt (docs/model_records.md, plots)
    make crossings   # each block's shortest bench once at the crossings of the ranges,
                     # outside CI (docs/crossings.md; configurations under build/crossings)
    make samples     # the feedthrough bench's 30 mismatch samples at tt, ss_cold and ff_hot,
                     # outside CI (docs/samples.md: every sample that failed)
    make plots       # the datasheet's capture, S11 and wake-up plots from a signoff run's
                     # records (RUN=build/signoff/correlator by default)
    make touchstone  # one .s1p a pin and a corner from that run's S11 records (build/touchstone)
    bash .ci/run     # the tests: pytest (meas/, model/, the logic runner, layout/), then the
                     # whole sign-off of every configuration in signoff/, as CI runs them

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); this repository
does not contain it. .ci/run ends with `signoff run` on every configuration in signoff/: the IP's
(signoff/correlator.toml, kind models: every locked row, the drawn cells' extracted netlists in
them), one a drawn cell (signoff/corr_mult.toml, corr_term.toml, corr_bank.toml,
corr_sw.toml, kind analog: DRC in the kit's KLayout deck and Magic, LVS, extraction and one row
on that cell alone) and signoff/crossing.toml, which keeps one crossing of the ranges (ss at
1.71 V and 0 C with res and cap low) as a corner for the two benches whose rows once missed
there. The last line of each is its verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
signoff/correlator.limits.toml is an equal copy of the specification's locked limits.

## Layout of the repository

- spice/: the cells and corr_top; rtl/: the sequencer and its d_cosim wrapper
- layout/: one Magic Tcl script a drawn cell; pex.py, the project's own extraction (parallel
  fingers merged and named after the schematic, the pockets' junctions that Magic leaves out);
  png.py, the layout pictures
- bench/: the benches (plain ngspice decks) and bench/fixture.sp, the host around corr_top;
  bench/logic/: the sequencer's Icarus benches (self-checking bench, its reference model, the
  power-on run), run by meas/logic.py
- flow/: the command bench `flow` (flow.py), the ORFS configuration and the SDC of corr_seq
- meas/: capture timing and plans, the stimulus writer, record reading and the extraction of
  the figures, the command benches for S11, wake-up, the long range's pulse weights, the
  device shapes' model check and the logic, the crossings (crossings.py), the datasheet's plots
  and table (plots.py, datasheet.py); tests/: the pytest cases of meas/, model/ and layout/
- model/: the behavioural model (the equations, its block decks, detection over code-modulated
  trains) and the command bench `model`; docs/model.md
- signoff/: the configurations, the locked limits' copy, the drawn cells' shared corners
  (corners.part.toml) and the pending list
- tests/faults/: the planted faults, each a patch that signoff applies to a copy
- docs/: the datasheet (datasheet.md), the model (model.md, model_records.md), review table,
  design failures, the crossings (crossings.md), the mismatch samples at every corner
  (samples.md), the tries of docs/attempts/, the plots and layout pictures
