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

## 3. Both (taken)

XMN0 w = 2.5 um and R_D l = 5.2 um (5.6 kohm), IBA kept at 10 uA (XMPI w 8 -> 10 um):

| l (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5.6 | 7.57 | 8.33 | 6.07 |
| 5.2 | 7.60 | 8.37 | 6.08 |
| 4.8 | 7.62 | 8.40 | 6.09 |

l = 5.2 um went into spice/corr_bias.spice. With it the signoff benches read 7.60 / 8.37 /
6.08 /V (mult_cell, corr_mult.toml) and 7.58 / 8.35 / 6.07 /V (multam, correlator.toml, with the
extracted terminations); the bias loops kept 68.9 to 79.7 deg (biasloop). The margin at ff_hot
is 1%: the next levers are the follower's pocket (smaller, or the follower folded) and its
current (a larger stack), both beyond this issue.
