# Design failures

Each failure met while building the IP: what was seen, its cause and the fix. Figures name the
bench and corner that showed them (`signoff sim signoff/correlator.toml BENCH --corner C`, on the
schematic netlists).

## First cuts at typical

1. **Kit deep-n-well diodes stop transients and invent current.** Seen: "timestep too small"
   within femtoseconds of every transient of the multiplier and bias (multam, tt), and 47 uA
   flowing into VREF with the IP powered down (pdcurrent, ff_hot; VDD gave 0.9 uA, so the
   current had no source). Cause: the kit's `diode_pw2dn` and `diode_ps2dn` models give
   `rs = 9e-10` with the area in um2, so ngspice places a series conductance of area / 9e-10
   (8e10 S for a 70 um2 pocket) in each diode, whose round-off breaks KCL at the uA level. Fix:
   every DNW diode has `area=0` and the area's capacitance folded into `perim`, from the kit
   diodes' own capacitance per um2 and per um at their working reverse bias (pw2dn, 0.9 V:
   0.279 fF/um2, 0.374 fF/um; ps2dn, 1.8 V: 0.0376 fF/um2, 0.817 fF/um; the sidewall figures
   are the zero-bias ones, failure 46). The junction
   capacitance is kept; the fA area leakage of the pockets is lost and a forward-biased pocket
   would not conduct (none is forward-biased in operation). After the fix: pdcurrent 0.78 uA at
   ff_hot. The cells say so beside the diodes.
2. **Triode margin too small with follower and core gates tied.** Seen: V_ov - V_DS0 = 72 mV
   at tt (budget 0.1 V) in the first bias, where the follower and core lines of each half were
   one node. Cause: the margin then equals the follower's overdrive. Fix: a resistor R_D
   (6.8 kohm) in each replica of corr_bias puts the follower gate about 70 mV under the core
   gate: 0.102 V at tt, 0.098 V at ss_cold (2 mV short), 0.120 V at ff_hot (multam's own
   .op runs). 8.5 kohm gave 122 mV but A_m fell to 7.28 /V. With the reworked bias (items 3
   and 15) the margin read 128 and 133 mV at tt and 107 and 112 mV at ss_cold, upper and lower
   halves (.op of multft's circuit); no bench prints it yet.
3. **Bias lines woke up slowly.** Seen: after PD fell at ss_cold VGH stayed near 0 V for about
   100 ns and VGL reached 0.28 V of 0.80 V at 300 ns (multam circuit, transient); the whole IP
   woke in 1025 ns (the records of the first wakeup run at ss_cold, read back with their
   repeated time stamps dropped: see 11), against 250 ns. Cause: the upper replica's OTA output
   slewed from VDD through its compensation MIM, and VGL was charged only by the 20 uA replica
   current into about 8 pF of gate coupling. Fix: each bias line has a low-impedance driver: a
   super source follower with a PMOS shunt for VGL and VFL (held at the replica by a slow OTA
   through the followers' common gate P), PMOS flipped voltage followers from one node Q for
   VGH and VFH (the upper replica's OTA holds XR at VREF through Q); smaller mirror gates so
   IREF and its mirrors come up in a few ns. biaswake settle_ns (all four lines within 1e-3):
   1170 ns before, 64 ns at tt, 163 ns at ss_cold (budget 100 ns, open), 57 ns at ff_hot; the
   whole-IP wakeup read 100 ns at ss_cold (limit 250 ns).
   Failures met on the way: the lower line's level shift first ran the wrong way (an lvt diode
   put P at 1.53 V at ss_cold and the feeding mirror into triode; fixed by an OTA setting P);
   the lower OTA's polarity was reversed (positive feedback; VGL moved to its output side); the
   lower loop oscillated at tt (26 mV peak to peak; a 72 fF MIM at P, which cost 87 to 146 ns
   at ss_cold); mixed finger widths in the mirrors set VGH - VFH to 60 mV instead of 68 mV (one
   finger width per mirror type); channel-length modulation of the lower OTA's loads left VGL
   14 mV under its replica at ss_cold (lvt loads at l = 1: -9.6 mV).
4. **Window switch too resistive, pedestal too large.** Seen: R_on 95.6 ohm at ss_cold (budget
   67 ohm) and an 8.5 mV pedestal at ff_hot (budget 5 mV) (swreset). Cause: the NMOS was too
   narrow and the PMOS gate area (40 x 0.35 um) dominated the injected charge. Fix: NMOS 70 um,
   PMOS 30 / 0.35 um with equal W.L, so their channel charges cancel: 45 ohm and -1.8 to
   -2.6 mV.
5. **Amplifier leaked in power-down.** Seen: 0.21 uA at ff_hot from VDD through R_F and R_G
   into VREF. Cause: the only off device in that path was the lvt second-stage PMOS. Fix: a
   standard-threshold header gated by PD (13.9 nA). A first try gated it by the inverted PD,
   which left the amplifier unpowered in operation; it is gated by PD itself.
6. **Power-down inverter leaked.** Seen: 47 nA at ff_hot through the PMOS of the amplifier's PD
   inverter at L = 0.15 um. Fix: L = 1 um.
7. **pfet_01v8_lvt at L = 0.15 um does not simulate** ("Cannot compute substitute"): the kit
   models it from L = 0.35 um. Fix: L = 0.35 um for every lvt PMOS.
8. **Sequencer's DONE unknown after power-down in Icarus.** Cause: PD high from time 0 has no
   edge, so the flop's asynchronous clear never acted and DONE stayed X until the first RST.
   Fix: DONE and EN are gated by the `armed` latch, which PD resets by level (seq: unknown_bits
   = 0 at tt, ss_cold, ff_hot).
9. **Sequencer's latch could arm itself as PD falls.** Cause: with `armed = 1` in the RST
   branch, synthesis folded the reset into the gate and made a plain latch whose gate closes as
   its D rises when PD falls with RST low. Fix: `armed = ~PD` in that branch, which maps to a
   latch with PD on its reset.
10. **d_cosim runs once per ngspice process.** Seen: a second `tran`, `ac` or `op` in one deck
    prints "This VVP simulation has already run and can not be reused", the sequencer's ports
    read 0/0 and every figure after it is wrong. Cause: Icarus's libvvp starts once per
    process. Fix: each top-level deck holds one analysis; the captures that a figure compares
    follow one another in that transient, each with its own RST and read before the next RST
    (meas/plans.py); S11 (one .ac a pin) and the wake-up grid (30 transients) are command
    benches that run one ngspice a deck side by side (meas/runner.py).
11. **Record times repeated.** Seen: wake_275_in.txt (wakeup, ss_cold) held time stamps equal
    to the printed digits, which meas/records.py refused as unsorted, so the bench gave no
    figure. Cause: near breakpoints ngspice takes steps femtoseconds apart, under wrdata's
    default digits; with `set numdgt=15` in every deck that writes a record, scratch runs at tt
    still showed time points written twice. Fix: `set numdgt=15`, and meas/records.py keeps a
    time repeated in consecutive rows (a zero-width step weighs nothing in a time average) and
    refuses only a time that goes back (tests/test_meas.py).
12. **Window and range switches leak more than budgeted (open, budget only).** Seen: 26 to
    30 pA of off leakage at B at 85 C (a one-off deck at ff_hot) against the 1 pA budget.
    Cause: the kit's drain junction currents at 85 C of the wide lvt switches at B (about 10 pA
    for each NMOS, 2.5 to 4 pA for each PMOS). Its effect stays small: droop_pct is 0.0075% at
    85 C (longrange, tt). Likely fix: shared inner drains and a narrower range-gate PMOS.
13. **The new bias leaked 28 uA in power-down.** Seen: pdcurrent 28.0 uA at ff_hot (first whole
    signoff run) after the wake-up rework. Cause: in power-down the upper OTA's diode node O1N
    is pulled to VDD while its input device XM1 sits on VREF, so VDD -> XO1PD -> XM1 -> XM2 ->
    Q -> XQPD -> VSS conducted whenever XR floated high. Fix: XR is pulled to VSS in
    power-down, so XM2 is the path's off standard-threshold device: 1.74 uA. The VGL and VFL
    shunt PMOS then moved onto the PD-switched supply VDDH, so that two off devices stand in
    series in their paths: 1.03 uA (pdcurrent, ff_hot; limit 2 uA, budget 0.5 uA open). Cost:
    biaswake settle_ns at ss_cold 146 -> 163 ns.
14. **The bias draws 15.7 mA with IREF missing and PD low.** Seen: the pdcurrent record before
    PD rises (IREF off from the start, as the bench defines it); an operating point with a
    probe in each block's supply put the 15.7 mA in corr_mult. Cause: not traced further; with
    no reference current some bias line stands high. Not a row of the specification; open (an
    IREF-missing detector that holds the bias lines low would remove it).
15. **Template feedthrough over the limit with the first bias.** Seen: mean - 3 sigma = -26.97%
    and mean + 3 sigma = +17.28% over the 30 mismatch samples at tt (feedthrough; the first
    whole signoff run, 17:13 to 17:22, with corr_bias being reworked meanwhile, so its state
    at the run's start), against +/-25%: mean -4.85%, sigma 7.37%, nominal -0.05%. With the
    reworked bias of item 3 (and the power-down fixes of item 13) the same row read -9.28% and
    +5.60% (the first clean-clone CI run, 17:30 to 17:52): mean -1.84%, sigma 2.48%, within the
    architecture's 15% budget. Cause, from runs with mismatch in one block at a time (a scratch
    top-level deck, tt, one seed: corr_bias alone +12.3%, corr_mult alone -0.47%, none -0.63%)
    and .op sensitivities of the block bench multft: the bias lines' offsets, not the cores.
    The upper line pair VGH - VFH moved the figure by 0.18% per mV and had a sigma of about
    14 mV, most of it from the 5 uA sinks XNQG (10.8 mV per sigma; its current crosses 2 R_D)
    and XNQF (6.6 mV); VGL - VFL by -0.13% per mV (sigma about 9.5 mV); V_Z0 - VREF by -0.09% per
    mV. Fix: XNQR, XNQF and XNQG are four units of the reference's finger each (twice the
    area's square root: half the sigma(V_T)). multft, 30 samples at tt: mean -0.86%, sigma
    2.99% before, +0.06% and 3.38% after, within the scatter of a 30-sample sigma; the row read
    -9.25% and +6.67% (feedthrough, 30 samples, tt); V_Z0 - VREF fell from 48.5 to 34.3 mV at
    ff_hot (multam). Cost: biaswake settle_ns at ss_cold 163.4 -> 164.5 ns.
16. **The feedthrough figure could come from noise.** Seen: a scratch top-level run whose
    d_cosim object was missing never raised EN, and the feedthrough post script still printed a
    figure from OUT's pedestal differences. Fix: the feedthrough, linearity, b2b and wakeup post
    scripts refuse a record in which EN did not pass each capture's count of windows
    (tests/test_meas.py: test_post_feedthrough_without_en_prints_no_figure).

## The drawn core, the review of the first landing

Figures from `signoff sim CONFIG BENCH --corner C` on the state of the day's work named in each
entry; the whole runs are in the README's results.

17. **The upper bias loop stood railed at ff_hot.** Seen: the new biasloop bench (review L2)
    found no crossover of the upper loop at ff_hot; its operating point put Q at 0.345 V, the
    upper OTA's output at its floor (its input device XM2 in triode), and XR 42 mV above VREF
    (biasloop ff_hot, .op of the run deck). Cause: the flipped voltage followers' M1 devices
    (pfet_01v8, w=2 l=1) read |V_T| = 0.97 V at ff_hot with their body at VDD, so the replica
    needed Q = FHR - V_SG = 0.31 V, under what the NMOS-input OTA can reach. The V_Z0 - VREF of
    34 mV at ff_hot of entry 15 was this, not mismatch. Fix: M1R, M1F and M1G are
    pfet_01v8_lvt (l = 1 um): Q about 0.9 V, V_Z0 - VREF 8.1 mV at ff_hot and 1.2 mV at tt
    (multam, schematic), the upper loop 79.8 deg at ff_hot. A first try, a weaker M2R, changed
    nothing (XQR was not the limit).
18. **The lower bias loop had 43 degrees of margin.** Seen: 43.2 deg at 69 MHz and 31% overshoot
    of VGL to a 5 mV step of its reference (biasloop tt); the upper loop 70 deg but 19%
    overshoot of VGH to a VREF step. Cause: 72 fF MIMs at P and Q put the dominant poles too
    close to the super source followers' and the flipped followers' own. Fix: P 12 x 12 um
    (0.29 pF), Q 10 x 10 um (0.2 pF): 69.6 to 76 deg and at most 7.2% overshoot at the three
    corners (biasloop). Cost: biaswake settle_ns at ss_cold 164.5 -> 274.7 ns (budget 100 ns,
    open) and the whole-IP wakeup 100 -> 175 ns at ss_cold (limit 250 ns), both before entry 19.
19. **A_m falls under its own rows on the drawn multiplier (open).** Seen: mult_cell
    (corr_mult.toml) read 7.27 /V at tt, 8.22 at ss_cold and 5.79 at ff_hot on the project's
    extraction with the follower pockets' junctions, against 7.5 /V at tt and 6 /V at every
    corner; 7.61 and 6.00 on Magic's netlist alone. Cause: the 4.35 GHz pole at the follower
    sources: each of A1, A3, B2, B4 carries about 26 fF of wiring and 12 to 19 fF of pocket
    junction beyond Magic's; with every capacitor on them removed A_m read 8.13 /V at tt (hand
    run on a copy of the deck). Tries (docs/attempts/mult_gain.md): a lower R_D; the bias current
    density at 0.8; both, which met the rows (7.60, 8.37, 6.08 /V) but tripled the template
    feedthrough's spread over mismatch (multft, 30 samples at tt: sigma 10.9% against 3.5%; the
    feedthrough row read -31.5% / +34.7%, limit 25%, in the first CI run of commit fb14ce1). The
    bias went back to its first currents and R_D; the rows stay open in signoff/pending with
    their best figures, 7.25 /V at tt and 5.86 /V at ff_hot (multam). The levers left are in the
    layout (a smaller follower pocket, a folded follower) and the stack current.
20. **A saved view was drawn over.** Seen: a second `make build/layout/CELL.gds` wrote no GDS
    ("I/O error in writing file"). Cause: `load CELL` read the CELL.mag of the previous run, whose
    generated device cells were never saved. Fix: each script deletes its CELL.mag first, and the
    Makefile rule removes it too.
21. **A generator's cell sits off its box.** Seen: 224 KLayout m1.2 errors in corr_mult with LVS
    matched. Cause: magic::gencell of nfet_01v8_lvt with `guard 1` puts the cell 0.265 um off the
    box corner, and the device half-width is ring + 0.18 um, not + 0.1. Fix: `select cell; move
    to` the computed corner.
22. **Template gate tracks and full source/drain metal loaded the signal nodes.** Seen: A_m
    5.936 /V at ff_hot on corr_mult's first cut (limit 6); A1 carried 29.3 fF. Fix: source and
    drain metal1 over 45% of each strip (`viasrc 45 viadrn 45`), the bias resistors along the
    channel, anti-phase gate tracks apart: 6.001 /V (Magic's netlist).
23. **Unconnected gate-contact pads broke metal1's minimum area.** Seen: m1.6, 9 errors in
    KLayout and 27 in Magic, in corr_sw. Fix: each free pad widened to 0.4 x 0.23 um.
24. **The trim unit's bottom plate floated.** Seen: LVS found 4 nets against 3 in corr_bank, then
    met3.2 and m3.3cd errors from a first metal3 patch 0.175 um from the strip gap. Fix: a metal3
    patch along the whole plate edge. With the trim re-sized (entry 25) it became a full
    sub-unit plus a smaller one placed against its slot's contact strip.
25. **Magic counts every MIM about 4.4% high.** Seen: a bare cap_mim_m3_1 sub-unit extracted alone
    shows 44.0 fF (22.23 um), 49.3 fF (23.57 um) and 46.3 fF (22.82 um) between its plates as
    wiring, beside the device. Cause: the kit's Magic tech file takes metal4 over metal3 through
    the MIM as ordinary overlap, where the top plate shields it. Effect: every extracted MIM, the
    bank's and the couplings', simulates 4.4% large (tau_c and the coupling slightly high); the
    long-to-short ratio is not touched, being a ratio of MIMs. The trim unit (review R2) is sized
    for the silicon, net of it (spice/corr_bank.spice), so swreset's bank_ratio reads about
    +0.17% on the extraction.
26. **The bank's trim came from the schematic's parasitics.** Seen: bank_ratio 7.942 with the
    drawn switch and bank (swreset tt, C_T = 1.055 pF): the long range 0.7% short. Fix: C_T =
    1.516 pF from 8 c_short - c_long on the extraction, net of entry 25, with corr_top's route
    estimates at B and B7: a full sub-unit and a 13.83 um one; bank_ratio 8.0136 (swreset tt).
27. **The pedestal at B is twice its budget.** Seen: RST's fall steps B by -8.5 mV and the
    window's close by -11.4 mV at tt, -11.1 mV net (swreset tt, drawn switch); -8.9 mV for the
    RST step in a one-off deck on the drawn cell without the amp. Cause: the channel charge of the
    60 um reset NMOS and of the window gate. Open (budget 5 mV; budget/pedestal in
    signoff/pending): every row differences it away, and the datasheet states it.
28. **The wake-up reached its limit.** Seen: wake_ns 250 ns at ss_cold (wakeup, limit 250 ns;
    the response at d = 225 ns 1.08% off its settled value), biaswake settle_ns 240 ns, with the
    0.29 pF at P (entry 18) and the bias at 0.8 of its current (entry 19's try). Cause: P starts at
    VSS after power-down and slews to 1.35 V on the lower OTA's 4 uA: VGL was at 0.11 V of 0.76 V
    100 ns after PD fell (biaswake ss_cold, hand run with P saved). Fix: the loop's margin from
    a zero rather than capacitance alone: 0.13 pF (8 x 8 um) behind res_high_po 0.35 x 24 um at
    P: 82, 89 and 68 deg (biasloop tt, ss_cold, ff_hot), biaswake settle_ns 155 ns, wake_ns 175 ns
    at ss_cold (wakeup); with the bias back at its first currents 88, 82 and 77 deg and biaswake
    204 ns; the wake-up figure is in the README.
29. **The capture's noise is the bias lines'.** Seen: the model's noise estimate from .noise
    (make model-records at commit 5a51e9a, docs/model_records.md) puts 1.36 mV rms at OUT for one
    short capture at tt, 1.28 mV of it from the multiplier, and 0.47 mV in all with the four
    bias lines fed from noiseless sources. Cause: corr_bias's line noise, flicker mostly, reaches
    the gates through the 3.1 kohm bias resistors (corner 26 MHz with the 2 pF couplings) and
    moves Z as the echo does. Open: no row bounds the noise; the in-phase minus anti-phase
    difference and a host's accumulation over a code take out its slow part (the detection
    records state how much); a filter on each line (an RC in corr_bias, or larger bias
    resistors) is the way to take the rest, at the cost of wake-up time.
30. **read_slang synthesised the sequencer's latches differently.** Seen: with Yosys's
    read_slang the flow got plain latches gated by PD | RST, with PD folded into their data, so
    that armed could catch 1 as PD falls with RST low; Yosys's own SystemVerilog reader gives
    the intended latch with its reset from PD (sky130_fd_sc_hd__dlrtp). Fix: the flow reads the
    RTL with the default reader (flow/config.mk says why); the logic bench runs the RTL.
31. **Icarus's $isunknown on a concatenation.** Seen: the logic bench's reference model read
    unknown everywhere: Icarus 13 returned 1 for $isunknown({a, b, c}) with every bit known.
    Fix: the bench tests one bit at a time (bench/logic/).

## Repairs of the third review

Figures from `signoff sim signoff/correlator.toml BENCH --corner C` on the state named in each
entry; the whole run is in the README's results.

32. **The bias replicas' core devices were outside the kit's model at ff.** Seen: nfet_01v8_lvt
    w=4 nf=2 l=0.15 (corr_bias XTLA, XTLB, XTHA, XTHB) stops ngspice at ff with "Fatal: Pclm =
    -0.075508 is not positive" when the deck runs without signoff's ng_nomodcheck and without
    ngbehavior=hsa; with hsa (signoff's setting) the kit bins the device by its finger width and
    accepts it. Cause: outside hsa mode the bin is chosen by the total width (4 um) while the
    finger is 2 um wide, and the bin's size terms make Pclm negative. Fix: each replica core is
    two by two separate w=2 nf=1 units; the command bench devices gives every device shape of the
    simulated netlists an .op in both modes without ng_nomodcheck (own row devices_refused, 0 at
    every corner; 1 on the old replicas). The ff_hot figures moved little (signoff sim at commit
    8cb2182 against the CI run of c66b068): response 12.72 -> 12.74 mV, A_m 5.86 -> 5.87 /V,
    V_Z0 - VREF 8.07 -> 8.38 mV, long versus short +3.62 -> +3.58%, power-down 1.018 -> 1.018 uA,
    model agreement +0.08 -> +0.08%, the bias loops 77.0 and 80.0 -> 77.0 and 80.2 deg. The units'
    V_T sits about 7 mV under the cores' w=32 nf=16 at ff_hot and 7 mV over them at ss_cold (the
    kit's corner offset scales with the instance's total width); corr_bias says so.
33. **The window closed past the response's peak.** Seen: closing the window 1.45 ns earlier read
    20.6 mV against 15.1 mV at tt (review M7). Cause: B charges toward Z through R_Z + R_S with
    tau_c of about 3.5 ns and follows Z back to V_Z0 once the envelope has passed. Fix: the
    model's optimum at tt, 1.6 ns before the old close (1.5 ns at ss_cold, 1.7 ns at ff_hot), so
    the window closes 1.3 ns before the envelope ends (3.98 ns wide): capture 20.67 mV at tt
    (15.15 before); the bench window prints the response's change for shifts of the close. In
    the CI run of commit 6aa539a the response reads 21.06 / 20.19 / 19.34 mV and both 0.3 ns
    shifts lower it at every corner; the wake-up now settles at 200 ns at ss_cold (175 before,
    limit 250), one 25 ns grid step later; its cause was not examined.
34. **Long versus short fell out at the optimum close.** Seen: long_vs_short -16.8% at tt
    (longrange; the model gave -18.5 / -15.3 / -21.4% at tt, ss_cold, ff_hot). Cause: a long-range
    pulse charges 8 C_U through R_Z + R_S + R_on with tau of about 29 ns and deposits
    current-limited charge, while the short range at the optimum close holds the peak of its own
    RC response; the long range's own best close lies near the same place (model), so no choice
    of close balances the two, and C_long stays 8 C_short. Fix: in long range only, the ns-side
    70% of R_S is bypassed by an NMOS (lvt, w=10, gate SEL buffered): the path is 300 / 370 /
    265 ohm at tt / ss_cold / ff_hot and long_vs_short +1.26 / +4.00 / -4.41% (sw_cell and
    longrange on the extracted switch); the short range is unchanged (tau_c 3.50 / 4.37 / 2.88
    ns). Cost: each later window leaks more of the held result back toward Z, so the long range's
    pulse weights rise 3.7 times from the first to the last (2.5 before) and the shifted 8-chip
    code's sidelobe is -20.1% at tt (-14.8% before), stated in the datasheet. The model measures
    the long range's path on its own (sw_g with SEL high).
35. **The sequencer's count stayed unknown after a power-on clear with no event.** Seen: in
    Icarus, with PD or RST held high from time zero by a declaration's initial value and no CLK
    edge before RST fell, the count and DONE stayed x, and EN was x from RST's fall through every
    later edge (reset test: 326 unknown bits, six copies with no window). Cause: the flops cleared
    on posedge clr, and a continuous assignment makes no event at time zero. Fix: clr comes from
    always_comb, which runs once at time zero, so the level reaches the flops as an edge; the
    reset test starts copies with PD, RST or both high from time zero and a clock that starts
    after the first RST (logic: failures 0, unknowns 0).
36. **The model's window was only the measured one.** Seen: a 16.3 ns window with 15 ns
    envelopes, model 7.77 mV against the transistors' 15.52 mV (-50%, model bench records at
    tt). Cause: g(t) mapped time onto sw_g's 5.58 ns record, so a window wider than about 10.8 ns
    read the closing edge's "off" in its middle. Fix: g(t) is the measured opening edge, the
    middle value held, then the closing edge at the new close; the model's range is stated and
    refused outside (row model_wide_window).
37. **The model refused the capture's new placement.** Seen: "placement: the echo's envelope
    runs from 101 to 105.3 ns, outside the window 100 to 104 ns" (model, every corner). Cause:
    the range of entry 36 asked for the envelopes inside the window, and the optimum close now
    lies 1.3 ns before their end. Fix: an envelope may run on up to 1.5 ns past the close, the
    placement that the bench compares with the transistors (error_pct +2.25 / +1.25 / +2.15%).
38. **The README's first command failed on a fresh clone.** Seen: `make demo` stopped at the
    capture with "layout of corr_term: there is no file build/layout/corr_term.gds". Cause: the
    capture target built `all` only, while the rows run the drawn cells' views. Fix: the capture
    target builds the layouts and extractions; .ci/run starts with `make demo` on its clone (a
    fresh clone with an empty HOME printed response_mv = 20.665 at tt).
39. **The followers' own metal and pockets loaded A1 to B4.** Seen: A1 carried 12.1 fF to VDD and
    6.3 fF to Z in Magic's extraction, 5.2 fF of it the follower's and core's strips facing each
    other and 5.2 fF the p-well's overlap, and the junction added 18.5 fF; mult_cell read 5.87 /V
    at ff_hot. Cause: source and drain metal centred on every strip with the bars 0.5 um apart,
    and the p-well and DNW 0.12 to 0.2 um beyond the tap ring. Fix: source and drain metal at
    opposite ends of the strips, contacts on 40% of each strip, the p-well on the ring's edge
    and the DNW following it: A1 9.0 and 3.3 fF with a 17.2 fF junction; mult_cell 7.42 / 8.47 /
    5.99 /V (signoff run signoff/corr_mult.toml at commit 03851c7). Still open by 1.1% at tt and
    0.2% at ff_hot (docs/attempts/mult_gain.md, the fourth try).
40. **The triode cores leave triode at the template's peaks.** Seen: the least V_DSAT - |V_DS|
    of each core over a carrier period at the stated amplitudes is -3 to -10 mV at every corner
    on the extracted multiplier (multam; -16 to -19 mV on the schematic at ss_cold), upper and
    lower cores alike. Cause: BSIM's V_DSAT under velocity saturation lies below the square-law
    V_ov that the architecture's V_DS0 <= V_ov - 0.1 V assumed, and the template also raises V_DS
    through the follower. Not mended: the gain per volt of template falls smoothly with the
    template's amplitude through and past the exit (entry's figures in spice/corr_mult.spice),
    and the model fits that compression; the own rows triode_i1 to i4 hold the cores at -20 mV or
    better.

## Repairs of the fourth review

41. **The bias replica's pocket diodes were open, and a mismatch sample had no operating point.**
    Seen: at ss, 1.71 V, 85 C (inside the specification's ranges, beyond CI's corners) sample 26
    of the feedthrough bench's 30 stopped: gmin and source stepping failed, "trouble with
    xdut.xbias.xcore.xdw1", every node NaN (signoff sim feedthrough on a copy of the
    configuration with that corner, commit d2f811d); the other 29 needed true gmin stepping.
    Written with their drawn areas, the kit's diodes gave an operating point and the transient
    stopped at 0.1 ps ("timestep too small", trouble with node vvref#branch). Cause: the kit's
    pw2dn and ps2dn carry rs = 9e-10 ohm um2 over the area. At area=0 (entry 1's form) the series
    conductance is zero: each junction hung on a floating inner node, and none of its
    capacitance reached the pocket (AC of one such diode: 0 fF), so entry 1's fix kept no
    capacitance at all. At 20 um2 the conductance is 2e10 S, and its round-off breaks Newton's
    tolerance on the sources' branch currents, first on VREF's, which carries nA: with abstol
    raised to 1e-8 the trouble moved to VDD's source, and the same diodes with rs = 0 ran the
    sample to its end. Fix: the pockets as capacitors, the kit diode's capacitance at tt at each
    pocket's least reverse bias over the specification's corners (9.6 to 11.2 fF a pocket,
    17.5 fF each DNW to the substrate), as layout/pex.py adds for corr_mult; their 0.2 nA of
    leakage at ff_hot is left out (pdcurrent ff_hot 1.0154 uA at commit d2f811d, 1.0151 uA at
    e6fdc7c). At e6fdc7c the 30 samples at ss, 1.71 V, 85 C all ran (feedthrough -8.57% /
    +12.70%), and so did the 30 at each CI corner (`make samples` at commit 409f25b,
    docs/samples.md; feedthrough at tt -9.92% / +12.70%, against -10.94% / +13.05% with the
    corr_bias of d2f811d). The pockets' capacitance now reaches the replica's nodes: the upper
    loop's margin fell from 71.3 to 69.8 deg at tt (biasloop) and the lines settle in 206.2 ns
    at ss_cold, not 205.5 (biaswake; both at commit b08d24d against its corr_bias of d2f811d).

42. **The strips' drain metal sat in their middle.** Seen: with 4 um fingers the LVS of corr_mult
    read 56 transistors and 75 nets where the schematic has 8 and 19: every drain via of the
    bars missed its strip's metal. Cause: layout/corr_mult.tcl chose the generator's via anchors
    through expr, which returns "+40" as 40, so the drain metal (and in the lower rows the source
    metal) was centred on each strip; with 2 um fingers the bar's via still overlapped it by
    0.045 um, and failure 39's fix was in effect only half drawn. Fix: the anchors kept as
    strings; A1 to Z fell from 3.33 to 2.24 fF in Magic's extraction (commit 40aaea0, with the
    4 um fingers).

43. **Followers in 4 um fingers spent the cores' triode margin.** Seen: on hand runs of multam's
    deck, the followers in 4 um fingers with a replica follower of the same finger read the
    cores' least V_DSAT - |V_DS| at -21.2 mV at ss_cold (bar -20 mV) and V_DS0 62 mV at ff_hot.
    Cause: the kit's V_T moves with the finger's width differently at each corner (a diode at
    equal density reads 16 mV lower in 4 um fingers than in 2 um at ss_cold, 7 mV higher at
    ff_hot), and the replica's V_ov - V_DS0 is the follower's V_GS less the core's V_T. Fix:
    the cores and their replica units in the same 4 um finger (docs/attempts/mult_gain.md,
    fifth try): -13.5 mV at ss_cold, -3.7 mV at ff_hot (multam, commit 40aaea0).

44. **The bias lines overshot at the crossing ss_cold_rclow.** Seen: bias_overshoot 12.97% at
    ss, 1.71 V, 0 C with res and cap low (docs/crossings.md, commit eb31351); on commit d2f811d
    VGH 12.97% and VFL 10.42%, on commit 40aaea0 11.82% and 10.83% (biasloop on the
    configurations of meas/crossings.py). Cause: VGH sits 64 mV under VDD there, so its shunt
    XM2G has 54 mV across it in weak inversion (gm 71 uS, gds 48 uS): the line lagged Q by some
    ns, then passed it by 1.2 mV while its gate XQG swung back from -46 mV. VFL's stage lagged P
    alike, and P's zero, its resistor at the low res corner, moved up. Fix: the loops' dominant
    capacitors larger, XCC 0.2 -> 0.29 pF and XCP 0.13 -> 0.16 pF, so that Q and P move
    within the line stages' reach: 8.58% (VFL) and 5.49% (VGH) at the crossing, at most 2.9% at
    the CI corners and 0.5% at the other crossings, margins 73 deg or more; wake-up 175 ns at
    ss_cold (commit ce58e95). Halving XM2G's width instead read 8.1% on VGH but moved VGH at
    ff_hot (failure 45).

45. **The upper flipped followers' input devices run in triode at ff_hot.** Seen: halving XM2G's
    width (VGH's shunt) lowered VGH by 13 mV at ff_hot and took I1's triode margin from -3.7 to
    -17.3 mV (multam on commit be429fc with that change). Cause: XM1G (lvt, w=2 l=1, 5 uA) has 0.22 V
    across it against a V_DSAT of 0.38 V at ff_hot, since its drain XQG sits a V_SG of the shunt
    under VDDH; in triode its V_SG, and so VGH = Q + V_SG + 5 uA x 2 R_D, depends on the shunt's
    V_SG; XM1F reads 0.21 against 0.38 V, the replica's XM1R 0.30 against 0.34 V. Not mended: the
    change was withdrawn and the lines hold their loops' rows (loop_upper -0.5 mV, triode rows at
    -3.7 mV or better at ff_hot). A device change of VGH's or VFH's shunt must be run at ff_hot for
    V_DS0 and the triode rows.

46. **The pockets' junction estimates took the wrong diode's grading and a zero-bias sidewall.**
    Seen: on the fifth try's pockets layout/pex.py added 14.92 fF on each of A1 and A3 where the
    kit's pw2dn gives 12.58 fF at their bias (0.8 V), and 9.93 fF on B2 and B4 against 10.48 fF
    (1.6 V); corr_top.spice's CJZ, CJMS, CJSR and CJSS used the same sidewall figures. Cause: the grading constants in pex.py were those of
    diode_pw2dn_defet, and 0.374 fF/um (pw2dn) and 0.817 fF/um (ps2dn) are the kit's sidewall
    capacitances at zero bias, not at 0.9 and 1.8 V. Fix: pw2dn's own grading (pb 0.58758,
    mj 0.33982, php 0.5348, mjsw 0.23357) and the sidewalls at the stated biases, 0.297 and
    0.608 fF/um, as an .ac of each kit diode at tt gives (the area terms, 0.279 and
    0.0376 fF/um2, were right); CJZ 42.9 -> 37.0 fF, CJMS 532 -> 391 fF, CJSR 61.5 -> 56.1 fF,
    CJSS 34.8 -> 15.5 fF.

47. **B floated until the first RST.** Seen: at the operating point after power-up, before any
    RST, B sat at 1.247 V and OUT at 1.715 V, so VREF sank 20.5 uA through R_F + R_G (the review
    of commit d2f811d). Cause: corr_sw's reset gate followed RST alone, and nothing held B while
    PD was high. Fix: a NOR2 of RST and PD drives the reset gate (and gates the window), so B sits
    at VREF through power-down; OUT stays within 0.349 to 0.862 V from PD's fall to the first RST
    at ss_cold (wakeup records at commit 0154e80), and the power-down current reads 0.827 uA at
    ff_hot (pdcurrent, same commit).
48. **The bank ratio's ramp read the range gate.** Seen: swreset's bank_ratio spanned 7.914 to
    8.069 over the crossings and missed 7.92 at ss_cold_rclow (docs/crossings.md). Cause: the
    1e6 V/s ramp on B charged B7 through the range gate, whose R_on grows along the ramp, so B7
    fell further and further behind and the ramp read c_long 0.14 pF low at tt and 0.47 pF low
    at ss_cold against an .ac at 1 MHz (copy 3 alone on signoff's netlists of commit ea8758c; a
    1e5 V/s ramp read within 0.04 pF of the .ac); the error grew where the gate is weakest (ss,
    1.71 V). What is left is the cap corner, which moves the MIMs by +/-12% but not B's switch
    and amp parasitics. Fix: swreset reads B's capacitances by .ac at 1 MHz, and C_T is centred
    on that reading (1.516 -> 1.360 pF): 7.946 to 8.052 over the corners and crossings (swreset
    at commit 6534a28), 14 fF of margin at B on the low side and 19 fF on the high side.
49. **A 20 mV step at Z read R_Z off its curve.** Seen: with Z driven by the multiplier, sw_cell
    read tau_c 3.82 ns at tt and R_Z 195 ohm against 175 ohm from multam's G_Z. Cause: Z's output
    resistance grows with V_Z, about 10% over the first 20 mV up, and the step took Z that far.
    Fix: a 5 mV current step, the scale of a capture's signal at B: tau_c 3.64 ns, R_Z 178 ohm at
    tt (sw_cell at commit c7babf4).
50. **tau_c passes 5 ns at the hot slow crossing.** Seen: with Z driven by the multiplier,
    sw_cell reads tau_c 5.15 ns at ss_hot_lv (ss, 1.71 V, 85 C, res and cap high) against the
    5 ns bar, and 2.89 ns at ff_hot against 2.8 ns (sw_cell at commit 6534a28, on build/crossings
    for the crossing). Cause: R_Z (155 to 232 ohm), R_S (483 to 652 ohm), R_on (24 to 49 ohm) and
    C at B all rise together from ff_hot to ss_hot_lv, 1.78:1 in all, against the row's 5 / 2.8 =
    1.79:1; the ideal 150 ohm had hidden R_Z's share. Not mended: scaling R_S alone fits both ends
    only for a shortening of 4.2% to 4.3% (no margin), and a wider window gate lowers R_on's
    spread at the cost of capacitance at B, which the bank's trim and the pedestals pay for.
