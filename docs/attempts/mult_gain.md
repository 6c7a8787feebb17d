# A_m on the drawn multiplier: the tries (own rows mult_gain_tt, mult_gain)

The own rows hold A_m at the pins, 4.35 GHz, at 7.5 /V at tt and 6 /V at every corner
(architecture section 3). On the project's extraction of the drawn corr_mult (Magic's netlist
plus the follower pockets' junctions, `make extract`) with the bias of the first landing, the
cell's own bench read (`signoff sim signoff/corr_mult.toml mult_cell --corner C`):

| corner | A_m (/V) |
|---|---|
| tt | 7.27 |
| ss_cold | 8.22 |
| ff_hot | 5.79 |

Where it goes (hand runs of copies of that bench's deck, tt, helper layout of the day): 8.75 /V at
1 GHz, 8.39 at 2 GHz, 7.12 at 4.35 GHz: the loss is the pole at the follower sources A1, A3, B2,
B4. With every extracted capacitor on those four nodes removed: 8.13 /V.

Each try below changes corr_bias in copies of the three decks of that bench (the bias is a fixture
there); figures are A_m in /V.

## 1. R_D alone (the core's V_ov - V_DS0)

R_D of the replicas and the two offset stages, res_high_po w = 0.35 um:

| l (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 6.3 (6.8 kohm, the first landing) | 7.27 | 8.22 | 5.79 |
| 5.2 | 7.47 | 8.44 | 5.90 |
| 4.5 | 7.57 | 8.56 | 5.95 |

ff_hot stays under 6 /V, and every step of R_D takes triode margin from the template's swing.

## 2. The bias current density alone (V_ov)

IREF's diode XMN0 made wider, so every mirror of IREF in corr_bias gives less:

| XMN0 w (um) | current ratio | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 (first landing) | 1 | 7.27 | 8.22 | 5.79 |
| 2.5 | 0.8 | 7.52 | 8.26 | 6.05 |
| 3.0 | 0.67 | 7.47 | 8.03 | 6.09 |

At 0.67 the follower's g_m falls enough that tt drops again.

## 3. Both

XMN0 w = 2.5 um and R_D l = 5.2 um (5.6 kohm), IBA kept at 10 uA (XMPI w 8 -> 10 um):

| l (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5.6 | 7.57 | 8.33 | 6.07 |
| 5.2 | 7.60 | 8.37 | 6.08 |
| 4.8 | 7.62 | 8.40 | 6.09 |

l = 5.2 um met both rows in the signoff benches: 7.60 / 8.37 / 6.08 /V (mult_cell,
corr_mult.toml) and 7.58 / 8.35 / 6.07 /V (multam, correlator.toml). It failed the locked
feedthrough row: -31.5% / +34.7% (mean -/+ 3 sigma, 30 samples at tt, limit 25%) in the CI run
of commit fb14ce1. multft (30 samples at tt, `signoff sim ... multft --samples 30`) traced it:

| bias | multft sigma |
|---|---|
| first currents, R_D 6.8 kohm | 3.5% (4.3% with the zero at P, another draw of the seeds) |
| first currents, R_D 5.6 kohm | 5.6% |
| currents at 0.8, R_D 6.8 kohm | 9.5% |
| currents at 0.8, R_D 5.6 kohm | 10.9% |

A lower V_ov raises A_m (2 / V_ov) and the cores' V_T mismatch over V_ov alike: the locked row
wins. The bias went back to its first currents and R_D.

## Where it stands

The own rows mult_gain_tt and mult_gain, and corr_mult.toml's mult_gain, stay open in
signoff/pending with the figures of the CI run named in the README (about 7.25 /V at tt and
5.86 /V at ff_hot). The locked response row, which A_m serves, is met at every corner on the
extracted core. The levers left: the follower's pocket (smaller, or the follower folded so that
its source strips face inward), and the stack current (a larger multiplier against the same
replica), each with its own cost in coupling loss and power.

## What the model adds (analysis, not a fourth try)

The model bench (model/, docs/model.md) takes the multiplier's gain two ways at each corner:
am_held_v, with Z held by an ideal source as multam takes it, and am_v, with Z driving the
window path as it does in a capture. In `signoff sim signoff/correlator.toml model --corner C`
at commit 5a51e9a (2026-12-21) they read 7.20 / 8.18 / 5.81 /V held and 7.64 / 8.75 / 6.08 /V
loaded at tt / ss_cold / ff_hot: in a capture Z ripples at twice the carrier against an output
conductance that the template modulates, which adds baseband current. The own rows keep
multam's definition, the one they were set with (holding Z is what the architecture's budget
meant by "A_m as the corr_mult bench measures it"); redefining the figure to the loaded gain
would meet them by a change of measurement, not of circuit, so the rows stay open as they are.
The locked response row, computed by the model from the loaded gain within +0.1 to +0.8% of
the transistors, is what A_m serves.

## 4. The stack current, the followers' density and the follower pockets

Two kinds of runs. Hand runs on copies of multam's deck at one corner (signoff's header for that
corner, the project's extraction of corr_mult edited as each row says, corr_bias edited where
said; one ngspice thread each), and signoff runs of the redrawn cell. Figures are A_m in /V.

### Where A_m goes

An .op of multam's circuit at tt (extraction of commit 8cb2182) reads, for an upper follower and
its core:

| corner | follower I_D | follower g_m | g_m / I_D | core g_ds (triode) | core V_GS - V_th | core V_DS |
|---|---|---|---|---|---|---|
| tt | 187 uA | 3.39 mS | 18.1 /V | 3.70 mS | 95.6 mV | 42.7 mV |
| ff_hot | 254 uA | 3.80 mS | 15.0 /V | 3.18 mS | 121.5 mV | 65.6 mV |

The follower drives the core's triode conductance, so it passes only
g_f = g_m,f / (g_m,f + g_ds,f + g_ds,core) = 0.46 of the echo at tt, and at low frequency
A_m = 2 g_f / V_ov times the coupling. The core's g_ds / I_D = (V_ov - V_DS0) / (V_DS0 (V_ov -
V_DS0 / 2)) is fixed by the triode margin, and the follower's g_m / I_D is already moderate
inversion (weak inversion would give about 28 /V at tt): neither moves with the stack current.
The same circuit at lower carriers reads 8.77 /V at 1 GHz and 8.44 /V at 2 GHz against 7.25 /V
at 4.35 GHz: the rest is the pole at A1, A3, B2, B4.

Removing capacitors from the extraction at tt (hand runs, extraction of commit 8cb2182):

| removed | tt |
|---|---|
| nothing | 7.25 |
| the pocket junctions added by layout/pex.py | 7.59 |
| Magic's capacitors from A1..B4 to VDD | 7.47 |
| Magic's capacitors from A1..B4 to Z | 7.38 |
| all Magic's capacitors on A1..B4 but the follower's gate-source | 7.81 |
| all of them and the junctions | 8.13 |
| 5 fF from each of A1, A3 (-5 fF to VDD) | 7.31 |
| 5 fF from each of B2, B4 | 7.31 |
| 5 fF from each of the four | 7.36 (ff_hot 5.95) |
| 10 fF from each of the four | 7.47 (ff_hot 6.02) |

About 0.3% of A_m a femtofarad on all four nodes at tt, 0.26% at ff_hot.

### 4a. The stack current

Every transistor of the extraction scaled by s (w, nf, junction areas and perimeters), the
follower pocket junctions by s, the wiring kept, the bias unchanged, so the replica's current
density and so V_ov and V_DS0 stay (vds0_mv 43.46 at tt in every row):

| s | tt | ff_hot | stack current tt | pin shunt tt | term S11 tt |
|---|---|---|---|---|---|
| 1 (extraction of 8cb2182) | 7.25 | 5.87 | 0.37 mA | 152 fF | -19.3 dB |
| 1.5 | 7.29 | 5.87 | 0.56 mA | 193 fF | -17.3 dB |
| 2 | 7.22 | 5.79 | 0.75 mA | 232 fF | -15.8 dB |
| 1.2 (extraction of 97959e9) | 7.36 | 5.94 | 0.45 mA | 169 fF | -18.4 dB |
| 1 (extraction of 97959e9) | 7.35 | 5.93 | 0.37 mA | 152 fF | -19.3 dB |

Flat: the followers' g_m grows with s, but so do the device capacitances on A1..B4 (most of
the pole) and the gate load against the fixed 2 pF coupling (at s = 2 it is 18 times the gate
load, against the architecture's 30). The wiring alone is too small a share for s to win.
Power, wake-up and the bias loops were not run for this lever, since it gave nothing.

### 4b. The followers' current density

Followers twice as wide (nf 32), the replica follower two w=2 nf=1 units (so the stack current
stays), R_D (l of XRDL, XRF1, XRF2, XRH1, XRH2) stepped to bring V_DS0 back, tt, extraction of
commit 8cb2182 with the follower pockets' junctions re-estimated for the wider pocket:

| followers | R_D l (um) | vds0_mv | 1 GHz | 2 GHz | 4.35 GHz |
|---|---|---|---|---|---|
| nf 16 (as drawn) | 6.3 | 43.5 | 8.77 | 8.44 | 7.25 |
| nf 32 | 6.3 | 58.3 | | | 7.54 |
| nf 32 | 8.0 | 51.8 | | | 7.45 |
| nf 32 | 9.5 | 46.9 | 9.16 | 8.71 | 7.28 |

With the margin restored, the wider follower gains 4.5% at 1 GHz and nothing at the carrier: its
larger pocket and gate-source capacitance eat its g_m. The 7.54 of the second row is the triode
margin spent (V_DS0 up 15 mV), as in tries 1 and 3.

The other way round, a narrower core at the same currents (replica core copy of three by four
or two by three units, multiplier cores nf 12 or nf 10) raises V_ov and V_DS0 at the same
margin and lowers the core's g_ds / I_D:

| cores | replica core copy | tt | ff_hot | vds0_mv tt / ff_hot |
|---|---|---|---|---|
| nf 16 | 2 x 2 | 7.25 | 5.87 | 43.5 / 66.7 |
| nf 12 | 3 parallel x 4 series | 7.36 | 5.78 | 53.5 / 79.8 |
| nf 10 | 2 parallel x 3 series | 7.33 | 5.68 | 59.9 / 88.0 |

ff_hot, where V_DS0 is already 67 mV, loses what tt gains.

### 4c. The follower pockets and the strips, drawn

layout/corr_mult.tcl, three steps, each through `make layout extract` and
`signoff run signoff/corr_mult.toml -j 2` (DRC and LVS pass at each) and
`signoff sim signoff/correlator.toml multam --corner C -j 2`:

| commit | change | A1 to VDD / Z, B2 to VSS / Z (fF, Magic) | multam tt / ss_cold / ff_hot | mult_cell tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 8cb2182 | as before | 12.07 / 6.27, 9.65 / 5.36 | 7.25 / 8.25 / 5.87 | |
| 97959e9 | source metal on one end of every strip, drain metal on the other, bars 1.1 um apart | 10.03 / 3.79, 7.55 / 3.29 | 7.35 / - / 5.93 | |
| 5ad2b3c | each p-well on its tap ring's edge, DNW 1.03 um beyond it (follower p-well 43.2 to 38.3 um2, junction added on A1 18.5 to 17.2 fF) | 9.44 / 3.75, 7.64 / 3.24 | 7.385 / 8.424 / 5.961 | 7.400 / 8.442 / 5.973 |
| 03851c7 | diffusion contacts on 40% of each strip | 9.02 / 3.33, 7.20 / 2.78 | 7.406 / 8.452 / 5.976 | 7.421 / 8.470 / 5.988 |

The contacts on 40% of a 2 um strip leave two or three per strip; Magic extracts no resistance,
so the source and drain resistance they add (about an ohm a device, against 1/g_m of 295 ohm)
is in no figure. The core pockets shrank with the followers'; corr_top's CJZ and CJMS follow
them (43.1 and 557 fF).

On the drawn candidate (commit 03851c7), at tt with 30 mismatch samples: multft read mean
+1.64%, sigma 4.30% (`signoff sim signoff/correlator.toml multft --corner tt --samples 30 -j 2`;
4.3% is recorded above for this bias), and the locked feedthrough row -10.25% / +13.31% (mean
-/+ 3 sigma, limit 25%), response_samples 13.88 to 16.61 mV, out_in_range_samples at least
475 mV (`signoff sim signoff/correlator.toml feedthrough --corner tt --samples 30 -j 2`). The
capture bench read 15.45 mV at tt and 12.96 mV at ff_hot (response), 1.195 and 1.602 mW. The
bias, the gate loads and the pins did not change (pin shunt 152 fF, multam term S11 -19.3 dB
at tt); s11, wake-up, the bias loops and the power-down current were not rerun.

### Where it stands after the fourth try

mult_cell reads 7.42 / 8.47 / 5.99 /V and multam 7.41 / 8.45 / 5.98 /V at tt / ss_cold /
ff_hot: ff_hot is 0.2 to 0.4% short of 6 /V, tt 1.1 to 1.3% short of 7.5 /V. At the
sensitivities above that is about 1 to 1.5 fF less on each of A1..B4 for ff_hot and about
4 fF for tt. What is left on A1 is the follower pocket (17.2 fF of junction added to Magic's
4.6 fF of overlap), about 4 fF of the two devices' own source and drain metal and about 6 fF of
routes; on B2 the pocket is 11.4 fF plus 4.6 fF, and the route that joins two core halves on
opposite corners of the common-centroid quad is about 73 um long.

The step not taken: the followers in 4 um fingers (w=32 nf=8), whose pocket would be 33.6 um2
and 23.2 um against 38.3 um2 and 26.9 um, about 2.7 fF less on A1, A3 and 2.2 fF on B2, B4
(estimate from layout/pex.py's formula): about +0.6% at ff_hot, enough for 6 /V, and +0.8% at
tt, not enough for 7.5 /V. It needs the replica follower in the same 4 um finger (the kit's
corner offsets follow the shape), so twice the replica current to keep the density (each
replica 20 uA, corr_bias about 112 uA against its 100 uA budget), and both new shapes through
the devices bench.

So with the stack current, the followers' density and the pockets, the tt row stays out of
reach: at low frequency A_m = 2 g_f / V_ov, with g_f = 0.46 set by the triode margin and the
follower's moderate inversion, neither of which the stack current moves, and the carrier loss
left is half the follower pockets that the architecture asks for. A follower that carries more
current than its core (a sink at A1..B4) would raise g_f; it is a change of topology, not
tried.

## 5. Every device in 4 um fingers, the replicas at their density

The step that the fourth try left: the followers in 4 um fingers (w=32 nf=8) for a smaller
pocket on A1..B4, with their replicas in corr_bias in the same finger at the same current density
(w=4 nf=1 units at 20 uA, twice the current of the 2 um copies). Hand runs on copies of multam's
deck at commit d2f811d (its extraction, the followers' fingers and pocket junctions edited to the
estimate of the fourth try) showed that the followers alone spend the cores' triode margin, and
why: the kit's V_T moves with the finger's width, and not alike at each corner. A diode at the
followers' density (5 uA/um, .op at each corner's header):

| shape | tt | ss_cold | ff_hot |
|---|---|---|---|
| w=2 nf=1 | 641.5 mV | 709.9 mV | 544.7 mV |
| w=32 nf=16 | 641.5 mV | 703.3 mV | 550.8 mV |
| w=4 nf=1 | 632.3 mV | 693.6 mV | 552.0 mV |
| w=32 nf=8 | 632.3 mV | 690.6 mV | 554.9 mV |

The replica sets V_ov - V_DS0 = (V_GS,f - V_T,core) + 10 uA R_D: a follower in 4 um fingers
against a core in 2 um fingers takes 16 mV off it at ss_cold (where the triode rows bind) and
adds 7 mV at ff_hot (where A_m binds). With the cores in the same 4 um finger (halves w=16 nf=4,
their replica units w=4 nf=1) both terms move together. The hand runs (A_m in /V, least triode
margin of I1 in mV):

| change | tt | ss_cold | ff_hot | triode tt / ss_cold / ff_hot |
|---|---|---|---|---|
| none (commit d2f811d) | 7.41 | 8.45 | 5.98 | -8.5 / -11.2 / -7.3 |
| followers nf=8, replicas as before | 7.63 | | | -16.0 / - / - |
| followers nf=8, replica follower w=4 at 20 uA | 7.69 | 8.87 | 6.05 | -16.1 / -21.2 / +0.9 |
| the same, R_D l 6.3 -> 7.1 um | 7.53 | 8.71 | 5.93 | -10.4 / -16.4 / +7.0 |
| followers and cores nf=8, replica units w=4 at 20 uA | 7.50 | 8.59 | 6.15 | -9.2 / -12.7 / -3.1 |

The last row was drawn. layout/corr_mult.tcl places every device in 4 um fingers (rows at
+-7.3 and +-21.9 um, so that the taller pockets keep their DNW 6.3 um apart), with the source and
drain bars 1.4 um either side of a row. Drawing it showed that the drain metal of every strip had
been centred since the fourth try: the script wrote the generator's anchor "+40" through expr,
which returns 40; the sign is now kept, so the drain metal sits on its own end of the strip, as
the fourth try meant. corr_bias: the replica follower copies w=4 nf=1, the core copies two by two
units of w=4 nf=1, 20 uA in each replica (XMPB1 and XMPB2, XMNS1 and XMNS2), the lower replica's
R_D two of the lines' R_D units in parallel. On commit 40aaea0 (`make layout extract`; `signoff
run signoff/corr_mult.toml -j 2`: DRC, LVS and the planted body-contact fault pass;
`signoff sim signoff/correlator.toml multam --corner C -j 2`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mult_cell A_m (/V) | 7.578 | 8.686 | 6.207 |
| multam A_m (/V) | 7.562 | 8.668 | 6.194 |
| triode_i1..i4 (mV) | -9.9 .. -7.5 | -13.5 .. -10.9 | -3.7 .. -1.5 |
| loop_upper, loop_lower (mV) | -1.2, -1.7 | -1.7, -8.3 | -0.5, +5.8 |
| V_DS0 (mV) | 41.9 | 33.4 | 59.5 |
| stack current (mA) | 0.375 | 0.284 | 0.511 |
| corr_bias current (uA) | 112.3 | 98.6 | 126.8 |
| VDD - VGH (mV) | 164 | 73 | 249 |
| pin shunt (fF), term S11 (dB) | 151.2, -19.35 | 148.6, -18.49 | 153.3, -18.46 |

Magic's capacitances on the follower sources fell with the pockets and the drain metal: A1 to VDD
9.02 -> 7.26 fF, A1 to Z 3.33 -> 2.24 fF, B2 to VSS 7.20 -> 6.96 fF, B2 to Z 2.78 -> 1.83 fF;
the pocket junctions that layout/pex.py adds 17.19 -> 14.92 fF on A1, A3 and 11.44 -> 9.93 fF
on B2, B4. The follower pockets are 33.6 um2 and 23.2 um of p-well, the core halves' 21.9 um2
and 19.4 um; corr_top's CJZ and CJMS follow them (42.9 and 532 fF). The devices bench refuses no
shape at ff_hot or ss_cold (`signoff sim signoff/correlator.toml devices --corner C -j 2`: 57
shapes, refused 0).

On the same commit, with 30 mismatch samples at tt, the locked feedthrough row read -5.81% /
+7.64% (mean -/+ 3 sigma, limit 25%; sigma 2.24%), response_samples 19.36 to 23.68 mV,
out_in_range_samples at least 544 mV (`signoff sim signoff/correlator.toml feedthrough --corner
tt --samples 30 -j 2`), against -10.25% / +13.31% on commit 03851c7 (fourth try, before the
window's close moved): V_ov kept its value, and the template feedthrough's spread with it.
On commit 04ab9db, with the bias loops' larger capacitors (docs/failures.md 44), the same run
read -5.81% / +7.64% again.

The capture bench on commit 40aaea0 read a response of 21.47 mV at tt and 19.89 mV at ff_hot
(1.234 and 1.652 mW; `signoff sim signoff/correlator.toml capture --corner C -j 2`). At the
crossings (configurations of meas/crossings.py under build/crossings, `signoff sim
build/crossings/correlator.toml multam --corner ff_hot_lv,ss_cold_rclow -j 2`) multam read
6.20 /V at ff_hot_lv (5.985 before) and 6.88 /V at ss_cold_rclow. With the planted fault
tests/faults/bias_reference_finger.patch on a copy, multam read 4.76 / 6.58 / 4.11 /V at tt /
ss_cold / ff_hot and loop_lower -108 mV at ss_cold; the capture 13.29 mV at tt.

The cost is corr_bias's current: the two replicas take 10 uA more each, 112.3 / 98.6 / 126.8 uA
at tt / ss_cold / ff_hot against the architecture's 100 uA (92.3 / 81.0 / 104.0 uA before).

### Where it stands after the fifth try

Both rows are met on commit 40aaea0, mult_gain_tt by 0.8% (7.56 against 7.5 /V) and mult_gain
by 3.2% at ff_hot (6.19 against 6 /V); mult_cell, the cell's row, reads 7.58 / 8.69 / 6.21 /V.
The tt row's margin is about 2.5 fF on each of A1..B4 at the sensitivities of the fourth try, so
any later wiring on those nodes (the macro's routes do not reach them; a resistance extraction
would add the strips' contact resistance, about an ohm a device) should be checked against it.
The analysis of the fourth try stands: at low frequency A_m = 2 g_f / V_ov, with g_f about 0.46
set by the triode margin and the follower's moderate inversion; the fifth try kept both and took
the carrier loss down by the smaller pockets and the drain metal at its end of the strip, and by
a replica that tracks the cores' corner offsets about twice as closely.

After the pockets' junction estimates were corrected (docs/failures.md 46: A1, A3 12.58 fF and
B2, B4 10.48 fF where 14.92 and 9.93 fF had been added), the CI run of commit 6425517 read multam
7.58 / 8.69 / 6.21 /V and mult_cell 7.60 / 8.71 / 6.22 /V at tt / ss_cold / ff_hot, and the
feedthrough row -6.41% / +6.26% over its 30 samples at tt.
