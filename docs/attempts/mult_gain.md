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

## What the model adds (issue 7; analysis, not a fourth try)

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
