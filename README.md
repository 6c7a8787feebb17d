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
| corr_sw | spice/corr_sw.spice | layout/corr_sw.tcl | R_S, the window gate WIN.EN.not(RST), the reset switch to VREF, the range gate B-B7 |
| corr_bank | spice/corr_bank.spice | layout/corr_bank.tcl | cap_mim_m3_1 units of 2 x 2 sub-units in a ring of dummies: C_U at B, seven C_U and a trim unit at B7 |
| corr_amp | spice/corr_amp.spice | schematic | NMOS-input two-stage Miller op-amp at a gain of 4, feedback to VREF |
| corr_top | spice/corr_top.spice | | the IP: the six cells, the sequencer between its bridges, marked estimates of the routes between cells and of the pockets' junctions on ports |
| corr_seq | rtl/corr_seq.sv | | arms the window for 1 or 8 PRF periods after RST, then DONE |

Layouts of the drawn cells (docs/layout_CELL.png, written by `make layout-png`):

![corr_mult](docs/layout_corr_mult.png) ![corr_sw](docs/layout_corr_sw.png)
![corr_term](docs/layout_corr_term.png) ![corr_bank](docs/layout_corr_bank.png)

## Results

Figures of the schematic (no cell is drawn yet), from `signoff run signoff/correlator.toml` as
.ci/run calls it, in a clean clone of commit 3b1072c on 2026-12-20, 853 s on 8 cores
(build/signoff/correlator/spec/values.csv of that run; verdict SIGNOFF OPEN). Rows marked (own)
are the project's, not the specification's.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| response: in-phase minus anti-phase, short range | >= 10 mV | 17.11 mV | 18.12 mV | 13.97 mV |
| feedthrough: template only, mean -/+ 3 sigma, 30 samples | within +/-25% | -9.25% / +6.67% | | |
| s11: worst pin, 4.09 to 4.61 GHz | <= -10 dB | -19.92 dB | -18.95 dB | -18.90 dB |
| wakeup: PD falling to a settled capture | <= 250 ns | | 100 ns | |
| pd_current: VDD and VREF in power-down | <= 2 uA | | | 1.03 uA |
| long_vs_short: eight pulses against one | within +/-15% | +1.28% | -0.45% | +3.65% |
| active_power | <= 4 mW | 1.20 mW | | |
| amp_phase_margin: gain of 4, 2 pF | >= 60 deg | 67.3 deg | 70.7 deg | 64.2 deg |
| model_agreement | within +/-10% | not built | | |
| logic_bench, logic_reset, flow_* | 0 / >= 0 ns | not built | | |
| linearity (stretch): 100 over 50 mVpp echo | 1.8 to 2.2 | 1.998 | 1.998 | 1.999 |
| droop (stretch): 1 us hold at 85 C | <= 10% | 0.0069% | 0.0061% | 0.0043% |
| mult_gain (own): A_m at the pins, 4.35 GHz | >= 7.5 /V tt, >= 6 /V | 8.05 /V | 9.30 /V | 6.41 /V |
| windows_short, windows_long (own): windows EN passes | 1, 8 | 1, 8 | 1, 8 | 1, 8 |
| back_to_back (own): long capture after an opposite one | within +/-1% | | -0.0008% | |
| seq (own): sequencer alone, windows and unknown bits | 1, 8, 0 | 1, 8, 0 | | |

The row wake_read_before_reset (own; issue 4, case 1) came after that run: 79.42 ns by the
wake-up plan (at least 1 ns), printed by the wakeup bench.

What is not met or not built yet stands in signoff/pending, which CI prints; the review table
is docs/review.md and the design failures are in docs/failures.md.

## Use

On a fresh machine of this kind (ngspice with d_cosim, Icarus, Magic, Netgen, KLayout, the sky130A
kit under PDK_ROOT and the `signoff` command on PATH), from the repository's root:

    make demo        # .venv from requirements.txt, builds, then a short-range capture at tt:
                     # prints response_mv, power_mw and windows_short
    make layout      # the drawn cells' views from layout/*.tcl (build/layout, never committed)
    make extract     # the project's own extractions of corr_mult and corr_sw (build/extracted)
    bash .ci/run     # the tests: pytest on meas/ and layout/, then the whole sign-off of every
                     # configuration in signoff/, as CI runs them

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`); this repository
does not contain it. .ci/run ends with `signoff run` on every configuration in signoff/: the IP's
(signoff/correlator.toml, kind models: every locked row, the drawn cells' extracted netlists in
them) and one a drawn cell (signoff/corr_mult.toml, corr_term.toml, corr_bank.toml,
corr_sw.toml, kind analog: DRC in the kit's KLayout deck and Magic, LVS, extraction and one row
on that cell alone). The last line of each is its verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.
signoff/correlator.limits.toml is an equal copy of the specification's locked limits.

## Layout of the repository

- spice/: the cells and corr_top; rtl/: the sequencer and its d_cosim wrapper
- layout/: one Magic Tcl script a drawn cell; pex.py, the project's own extraction (parallel
  fingers merged, the pockets' junctions that Magic leaves out); png.py, the layout pictures
- bench/: the benches (plain ngspice decks) and bench/fixture.sp, the host around corr_top
- meas/: capture timing and plans, the stimulus writer, record reading and the extraction of
  the figures, the command benches for S11 and wake-up; tests/: its pytest cases and layout/'s
- signoff/: the configurations, the locked limits' copy, the drawn cells' shared corners
  (corners.part.toml) and the pending list
- tests/faults/: the planted faults, each a patch that signoff applies to a copy
- docs/: review table, design failures, the tries of docs/attempts/, the layout pictures
