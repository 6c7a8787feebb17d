# The behavioural model

model/ is a Python model (numpy, scipy) of the correlator, one function a stage of architecture
section 4, with its parameters fitted at each corner from block simulations alone, and the
command bench `model` that compares it with the whole circuit on the in-phase minus anti-phase
response (locked row model_agreement, within +/-10%) and, in a window 14.7 ns wide, on a second
whole-circuit capture (row model_wide_window, within +/-10%).

| File | What it is |
|---|---|
| model/correlator.py | the equations: multiplier (Norton at Z), capture (two or three nodes through the window), readout, noise through the capture's own transfer, section 4's first estimate |
| model/decks.py | the block decks, written into signoff's run folder with its header and netlist |
| model/blocks.py | reads the block decks' figures and records into the parameters; refuses anything missing or garbled |
| model/bench.py | the command bench `model` (`python3 -m model.bench`) |
| model/detection.py | m-sequences, the accumulation of code-modulated trains, Pd at a false-alarm rate |
| model/records.py | the records too long for CI (make model-records), writing docs/model_records.md and docs/plot_*.png |
| tests/test_model.py | known answers of the equations and of g(t) at any width; inputs outside the range, garbled and missing block results that must raise |

## The equations

Voltages are deviations from VREF. The multiplier delivers at baseband the Norton current

    I_N(t) = 1/2 G_Z Re[ (K * e~)(t) conj(t~(t)) Gamma(|t~(t)|) ] + 1/2 kappa_T |t~(t)|^2

e~, t~: analytic signals of the echo and template at the pins (half the 50 ohm sources' EMF, as
the specification states them); K(f): the complex conversion gain from continuous sines, the
least-squares line through the carriers 4.09 to 4.61 GHz, continued as a line beyond them, applied
to the echo's spectrum (A_m = Re K); Gamma(A) = (1 - c A^2) / (1 - c a_ref^2): the gain's
compression with the template's envelope A, fitted from 10 to 100 mV; kappa_T: the template-only
term. Z loads it with G_Z, its curvature G_2 and C_Z. During a window the window
path (R_S and the window gate, conductance g(t) with its measured edges) joins Z to B:

    C_Z dV_Z/dt = I_N - G_Z v - G_2 v^2 - g(t) (V_Z - V_B),      v = V_Z - V_Z0
    C_B dV_B/dt = g(t) (V_Z - V_B) - g_R (V_B - V_B7) - (I_L0 + g_L V_B)
    C_B7 dV_B7/dt = g_R (V_B - V_B7)                              (long range)

The window's g(t) is built from sw_g's record, taken in a window as wide as the capture's: the
opening edge up to that window's middle, the conductance there held for as long as the window
needs, and the closing edge, moved to the window's close. For the capture's own window this is
the record itself; a narrower window has the held middle cut out. In long range corr_sw
bypasses most of R_S, so sw_g takes a second record with SEL high, and every long-range capture
uses it in place of the first.

As the window opens the channel takes q_open from B; as it closes, B steps by the quiet copy's
close step plus k_close (V_B - V_B,quiet); B then holds with the leakage I_L0 + g_L V_B; the
amplifier reads OUT - VREF = offset + G V_B through a single pole. The trapezoidal rule
integrates the equations on a 2.5 ps grid inside each window. Section 4's single-pole estimate,
R = 2.07 mV x A_m at tau_c = 3.5 ns, is model/correlator.section4_response (a test checks it);
the bench prints tau_c = (1/G_Z + R_S + R_on) C_B beside the two-node model.

Each parameter comes from one block deck at the corner (model/decks.py), run through signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST with corr_top's wire and junction estimates placed on the
same nets of the block that owns them:

| Parameter | Deck | How |
|---|---|---|
| V_Z0, G_Z, G_2, C_Z (multiplier) | mult_dc | .op with Z open; I_Z at V_Z0 + (-20, -1, 0, 1, 20) mV; Im Y_Z / omega from 100 MHz to 1.2 GHz |
| K(f), kappa_T | mult_f4090 ... mult_f4610 | four copies, echo at 0, 180, -90, +90 degrees; mean current into the hold over 8 periods; Z into a window path held at its far end |
| c (compression) | mult_f4350, mult_f4350_a50, _a25, _a10 | K at 100, 50, 25, 10 mV of template, least squares |
| A_m with Z held (printed only) | mult_f4350 | two more copies, Z itself held (multam's definition) |
| g(t), R_S, R_on | sw_g | Z and B held 10 mV apart in two copies, WIN from 50 ohm with 200 ps edges; the difference of the currents; other widths from its edges and its middle value; two more copies with SEL high give the long range's g(t) |
| C_B, C_long, Z side, channel | sw_c | .ac at 1 MHz at B (range off, on); ramps of 1e6 V/s at Z (window closed, open) |
| g_R, I_L0, g_L | sw_c | .op: range gate on, B at VREF +/- 10 mV; window closed, B at VREF +/- 10 mV |
| pedestals, q_open, k_close | sw_p | a quiet capture, Z driven by the quiet multiplier (four corr_term from 50 ohm, corr_mult, corr_bias, whose IBA feeds the amp): steps at RST's fall, the opening, the close; a 40 ns window with Z offset +/- 10 mV from its open level: the close step against V_B |
| G, offset, f_3dB | amp | corr_amp at a gain of 4 with 2 pF |
| S_I, S_V, reset's sample, S_O | mult_noise, sw_noise, amp | .noise (Sparse 1.3: KLU breaks .noise) |

## The model's range

A prediction outside this range raises ValueError naming the quantity and its range
(model/correlator.py: check_inputs, check_placement, width_range); the bench then prints no
figure. The shares are corner-free: they depend on the waveforms and the fitted carriers and
amplitudes alone.

| Quantity | Range | Why |
|---|---|---|
| Carrier and envelope length | at most 5% of the echo-template product, \|E(f)\| \|T(f)\| summed over frequency, outside the fitted carriers 4.09 to 4.61 GHz | K(f) is measured there only and continued as a line beyond. A triangle at 4.35 GHz: 2.9% at 4.28 ns (the capture), 0.04% at 15 ns; shorter than about 4 ns is refused |
| Echo amplitude | peak up to 100 mV at the pin | the model is linear in the echo; the linearity record reads +3.1% at 50 mV and +5.9% at 100 mV |
| Template amplitude | peak up to 100 mV; at most 1% of the product \|e~\| \|t~\| drawn where the template's envelope is below 10 mV | Gamma is fitted at 100, 50, 25 and 10 mV (largest residual 0.24% at tt). Every triangle's flanks pass below 10 mV: at 100 mV peak they carry 0.1% of its product, where Gamma is the fit's quadratic, even in A |
| Window width | from twice the opening edge of the measured g(t) (to within 0.1% of its middle value; 1.47 ns at tt) to 40 ns | a narrower window would cut into the edge; 40 ns is the widest window of the block decks (sw_p, whose close gives k_close) |
| Placement | the envelopes of echo and template (above 1% of their peak) start inside the window and end at most 1.5 ns after its close; the window anywhere on the grid that covers it from 1 ns before it opens to 0.5 ns after it closes | the capture's window closes 1.3 ns before its envelopes end, the placement that the bench compares with the transistors; the pedestals and the close's dependence on V_B were measured with Z settled at the close |

The envelope's upper length follows from the window's: the widest window less the capture's lead
and tail.

## How the model came to agree (hand runs at tt)

Runs on the working tree before commit bae5a26, 2026-12-20 and 21: the block decks and a
whole-circuit capture run by hand with signoff's header and netlist of a tt run (`signoff sim
signoff/correlator.toml model --corner tt` had written them), ngspice 45, one thread each. The
transistors read 15.148 mV.

1. Two-node capture, K taken with Z held by an ideal source (multam's way): R_model 13.95 mV,
   -7.9%. Z's side holds C_Z = 0.44 pF (the multiplier's output, corr_top's estimates at Z, the
   switch's Z side and the window gate's channel) against C_B 4.95 pF; with C_Z cut to 20 fF the
   same model reads 13.76 mV (a later check, python3 on the block results of the tt run of
   commit 5a51e9a), so C_Z is not what was missing.
2. The multiplier alone driven by the capture's own pulses, Z held (a hand transient): it
   delivered 5.5% more charge than K at the stated 100 mV of template predicted, most of it on
   the pulse's flanks. Sine runs at 50 and 25 mV of template gave K 9.9% and 12.3% higher: the
   gain compresses with the template's amplitude, K(A) = K_0 (1 - c A^2), c = 11.4 /V^2 with Z
   held (fit residual 0.07%). With Gamma(A) on the envelope: 14.71 mV, -2.9%, and the pulse's
   charge within 0.14% of the multiplier's own.
3. The transistor multiplier's short-circuit current (from step 2) fed as a Norton source into
   the real switch, bank and amp gave 4.5% less at B than the whole circuit: in a capture Z is
   not held, and its ripple at twice the carrier meets the output conductance that the template
   modulates at that frequency, adding baseband current. K taken with Z into a window path
   (corr_sw with its window on, far end held) is 6.1% above K with Z held at tt (7.636 against
   7.195 /V); with K, c and kappa_T taken that way the model read 15.27 mV, +0.8%.

## The bench: figures at each corner

The model bench of the CI run of commit 6425517 (`.ci/run` on a clean clone, 2026-12-21), four
ngspice runs side by side (meas/runner.py), one thread each. The cells run extracted where drawn
(corr_mult and corr_sw as the project's own extraction, corr_term and corr_bank as Magic's);
corr_amp and corr_bias are schematics, so signoff labels the rows "schematic". The window closes
1.3 ns before the envelope ends (meas/timing.py).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_pct (row model_agreement, +/-10%) | +2.25 | +1.17 | +2.01 |
| r_model_mv | 22.008 | 21.009 | 20.328 |
| r_transistors_mv | 21.523 | 20.765 | 19.928 |
| wide_error_pct (row model_wide_window, +/-10%) | -2.27 | -1.97 | -3.64 |
| am_v: Re K at 4.35 GHz, Z into the window path, /V | 7.988 | 9.253 | 6.438 |
| am_held_v: A_m with Z held (multam's definition), /V | 7.520 | 8.622 | 6.164 |
| am_phase_deg: arg K at 4.35 GHz | 11.25 | 13.98 | 9.10 |
| am_fall_pct: A_m(4.61 GHz) / A_m(4.09 GHz) - 1 | -3.46 | -4.42 | -2.80 |
| am_comp_pct: abs(Gamma(50 mV)) - 1; comp_resid_pct | +4.45; 0.28 | +7.20; 0.41 | +2.89; 0.14 |
| gz_ms | 5.781 | 4.911 | 6.561 |
| gz2_ma_v2 | -29.3 | -28.9 | -26.8 |
| vz0_mv: V_Z0 - VREF | 1.71 | 9.33 | 14.13 |
| ft_pct: template-only over in-phase, nominal, no mismatch | 0.38 | 1.01 | 0.26 |
| cz_ff: all that Z charges in a window besides B | 437 | 413 | 430 |
| cb_pf, clong_pf | 4.949, 39.62 | 5.516, 44.22 | 4.411, 35.24 |
| rs_ohm, ron_ohm | 530.6, 29.6 | 604.5, 44.0 | 483.3, 24.4 |
| tau_c_ns: (1/G_Z + R_S + R_on) C_B | 3.63 | 4.70 | 2.91 |
| k_close_pct | 1.83 | 1.02 | 2.43 |
| ileak_pa (from B at VREF), droop_pct (1 us, long range, model) | -1.80, 1.8e-05 | -1.71, 1.1e-05 | -3.15, 2.1e-03 |
| amp_gain, amp_f3db_mhz | 3.962, 37.2 | 3.967, 31.3 | 3.949, 40.3 |
| quiet_model_mv: quiet OUT - VREF, model | -40.0 | -13.6 | -9.3 |
| noise_uv: one short capture's readout at OUT, rms, from 1 kHz (estimate) | 1119 | 894 | 1124 |
| noise_mult_uv, noise_switch_uv, noise_reset_uv, noise_amp_uv | 1022, 96, 39, 443 | 790, 82, 45, 409 | 1001, 115, 34, 497 |
| kt_c_uv: kT/C_B through the window, at OUT, for comparison | 42.1 | 48.6 | 37.4 |
| wall time of the bench | 280 s | 280 s | 274 s |

The quiet offset that the model predicts from the block runs alone matches the capture bench's
quiet_offset_mv of the same CI run (README: -40.3, -14.5, -10.9 mV) within 1.6 mV at each corner,
though the bench does not compare it. The model's nominal feedthrough
(0.26 to 1.0%) is that of the nominal circuit; the row feedthrough is over mismatch, which the model does
not take.

The noise figures are estimates from .noise: ngspice has no periodic noise analysis and its
devices make no noise in a transient, so the model takes the multiplier's short-circuit noise
current at Z with its inputs quiet (mult_noise), the window path's series noise with the window
on (sw_noise), the reset's sample at B with RST high (sw_noise; beside it kT/C_B), and the amp's
output noise with its input on 4.95 pF (amp), through the capture's own windowed transfer (the
adjoint of the equations), from 1 kHz. The bench prints this note with its figures.

## The wide-window check

The bench runs a second whole-circuit capture with 15 ns triangle envelopes in a window as much
wider than the capture's (14.7 ns with the capture's opening, lead and close from
meas/timing.py), in-phase then anti-phase, read as much later. Its captures carry the widening
as their close shift (meas/plans.py), so the stimulus writes their windows wide. The bench prints
wide_error_pct = 100 (R_model / R_transistors - 1); the row model_wide_window holds it within
+/-10% at every corner (figures above).

When it was built, before the window's close moved, `signoff sim signoff/correlator.toml model
--corner tt -j 2` on two cores (taskset) at commit 513c976 gave, against the same command at
commit b5aa423:

| Figure at tt | b5aa423 | 513c976 |
|---|---|---|
| error_pct | +0.789 | +0.726 |
| wide_error_pct | (no such capture) | -3.42 |
| wide_r_model_mv, wide_r_transistors_mv | | 14.987, 15.517 |
| am_comp_pct | +5.38 | +5.29 |
| comp_resid_pct: largest residual of the fit of c | 0.07 | 0.24 |
| wall time of the bench on two cores | 62 s | 90 to 106 s |

On the same wide records the old g(t), which mapped time onto the measured window, reads
7.765 mV (-50%): the middle of a window wider than about 10.8 ns was closed. The new g(t) leaves
error_pct at +0.789433 on the records of the b5aa423 run (for the capture's window it is the
record itself); K continued as a line instead of held 0.5 GHz beyond the carriers moves it to
+0.779, and the 10 mV point of the compression fit to +0.726. ss_cold and ff_hot were not run
with these changes.

In the wide capture the model's B (in-phase minus anti-phase, halved) is 1.6% above the
transistors' at the window's middle and 3.3% below just before the close: the model's B follows
the envelope's fall a little sooner, which a short window hides. Its cause is not settled.

## Records (make model-records)

`make model-records` runs the bench at tt and then model/records.py on its run folder:
the linearity sweep (whole-circuit captures at eight echo amplitudes against the model), the
detection curves (codes 127 and 1023) and the noise spectra. model/records.py writes their
results, each with its command, commit and date, into docs/model_records.md (generated) and the
plots docs/plot_linearity.png, docs/plot_detection.png and docs/plot_noise.png. The run at
commit 3fed2cc on 2026-12-21 (its local changes were to documents only) ran the bench at tt, then
linearity in 103 s, detection in 22 s and noise in 4 s, with the window at its optimum close. In short (the tables are in
docs/model_records.md):

- Linearity at tt: the model is within +1.7% to +3.0% of the transistors from 12.5 to 200 mVpp of
  echo, +4.2% at 300 and +6.0% at 400 mVpp; the ratio of the responses to 100 and 50 mVpp reads
  1.997 (transistors) and 2.002 (model).
- Detection at tt: Pd = 0.5 at Pfa = 1e-3 for an echo of 406 uV at the pin with the 127-chip code
  and 190 uV with the 1023-chip code (0.9: 574 and 269 uV). The host's sum at a code offset of one
  chip is -0.79% (127) and -0.10% (1023) of that at offset 0: the m-sequence's -1/L, weighted by
  the eight pulse positions of a long capture (the later pulses count more: 0.65 to 2.44 mV each
  at 25 mV of echo, in-phase less template-only; the weights bench reads in-phase minus
  anti-phase on the transistors, twice as much: 1.29 to 4.81 mV in the CI run).
- Noise at tt: 1.12 mV rms at OUT for one short capture, of which 1.02 mV is the multiplier's
  current noise at Z below about 30 MHz; with the multiplier's four bias lines from noiseless
  sources that part falls to 0.10 mV (total 0.47 mV). The bias lines' noise dominates the
  estimate.

## How the captures of a train are accumulated (detection)

The template of pulse n carries the chip c[n mod L] of a +/-1 m-sequence (Fibonacci LFSR
x^7 + x^6 + 1 for L = 127, x^10 + x^7 + 1 for L = 1023, register from all ones); the echo carries
the same code d chips late. Eight pulses (one a PRF period) make a long-range capture, read once;
a long capture takes ten PRF periods with its reset and readout, as meas/plans.py spaces them.
The host adds the outputs of L consecutive captures (8 L pulses, eight periods of the code, as 8
and L have no common factor), each less the output of an echo-free calibration capture with the
same code on the template, averaged until its noise is negligible (it removes the quiet offset,
the pedestals and the template-only term). The code's sign enters through the template: the
multiplier gives each pulse the sign c[n] c[n - d], so the host adds the captures as they come.
Pd is closed form: the sum is Gaussian with the mean of the model's pulse responses and the
deviation of the noise from .noise, taken through the long capture and the host's comb of
readouts (model/detection.py says how); no random draw.

## What the model leaves out

- K(f) beyond the fitted carriers: the line continued, on at most 5% of the product (the range).
- The product at twice the carrier (the model is at baseband), but for its effect on the
  baseband current, which enters through K taken with Z loaded as in a capture.
- How K(f) divides between the echo's and the template's paths: sine runs give only their
  product, and the model applies K to the echo. A delay common to both paths does not show in
  sine runs either; the hand transient of step 2 above hinted at a lag of some picoseconds in the
  pulse's current.
- The echo's own nonlinearity: the model is linear in the echo (+5.9% at 400 mVpp, linearity
  record). The template-only term is taken at 4.35 GHz and 100 mV only; it cancels in the response.
- G_Z's frequency dependence (Y_Z's real part falls about 1% by 100 MHz at tt) and its
  modulation by the template beyond what the window-path load captures.
- Pedestals: measured with Z at VREF behind a 175 ohm stand-in; the opening's charge is one
  charge fitted to the quiet copy; the long range's close step is the short range's, shared with
  B7; B7's own leakage.
- Mismatch: the model is fitted at the nominal circuit of each corner.
- Noise: no periodic noise (the echo pins' noise mixed down by the template, the multiplier's
  noise with the template swinging); flicker below 1 kHz (one capture) or below one train's
  length (detection); the amp's noise with a 4.95 pF stand-in at its input.
- The long range is not compared with the transistors by the bench: the model reads long against
  short -0.94% at tt (detection record), the row long_vs_short +1.46% (CI run of commit 6425517).
