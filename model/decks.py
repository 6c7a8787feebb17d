"""Block decks of the model bench (architecture section 6, model), written into signoff's run folder.

Each deck is a plain ngspice deck in the sections include, options, params, sources, DUT, probes,
control; it includes signoff's header (models, corner, temperature, seed, vdd, vref, iref_ua) and
netlist (the leaf cells, extracted where drawn), and instantiates the blocks by name as the IP
joins them. The wire-load and junction estimates that spice/corr_top.spice places between cells
are read from that file and placed on the same nets of each block (each estimate in the one
block that owns its net), so that the blocks carry what the whole circuit carries.

Scalars are printed as "fig NAME = VALUE" and read back by model/blocks.py; waveforms and spectra
are wrdata records (meas/records.py reads them). The decks:

  mult_dc       the multiplier, inputs quiet: V_Z0, stack current, I_Z(V_Z) at V_Z0 + (-20, -1,
                0, 1, 20) mV (G_Z and its curvature), the admittance Y_Z(f) at Z from 1 MHz to 3 GHz
  mult_fNNNN    the multiplier at a carrier of NNNN MHz: four copies with the echo at 0, 180, -90
                and +90 degrees from the template, continuous sines from 50 ohm, Z into a window
                path (corr_sw, window on) whose far end is held at the .op's level: the mean
                current into the hold over 8 whole carrier periods from 1 ns; at 4.35 GHz two
                more copies with Z itself held (multam's definition of A_m). The window path
                is there because the template modulates Z's output conductance at twice the
                carrier: with Z's ripple at that frequency (set by what loads Z in a capture)
                the baseband current is 6% larger at tt than with Z held by an ideal source
  mult_f4350_aAA  likewise at 4.35 GHz with the template at 50, 25 and 10 mV (its compression)
  mult_noise    .noise of the multiplier: the short-circuit noise current at Z (input-referred to
                an AC current source at Z, Z open at DC), inputs terminated by their 50 ohm sources
  sw_g          the window switch's conductance g(t) through a capture's window, Z and B held by
                ideal sources 10 mV apart in two copies (the edges' injection cancels)
  sw_p          the switch with the bank and the amp, Z driven by the quiet multiplier: the
                pedestal steps of a quiet capture, and the close step at B with Z offset by
                +/- 10 mV from its open level (its dependence on V_B)
  sw_c          capacitances: all that B holds (short, long range; .ac at 1 MHz); by ramps, the
                Z side of the switch with the window closed and all that a current into Z
                charges with it open;
                .op: the range gate's conductance and the hold leakage at B
  sw_noise      .noise of the switches: the series noise of R_S and the window gate (window on,
                input-referred to the source at Z), and the reset switch's noise at B (reset on)
  amp           corr_amp at a gain of 4 with 2 pF: DC gain and offset, .ac, .noise at OUT
"""
import math
import re
from pathlib import Path

from meas import timing

ROOT = Path(__file__).resolve().parents[1]
CORR_TOP = ROOT / "spice" / "corr_top.spice"

DV = 0.01            # V: the offsets of Z or B that the switch decks difference
PERIODS = 8          # carrier periods averaged in mult_fNNNN
SETTLE = 1.0e-9      # s: start of the average (after the sources start)
# noise sweeps: 1 kHz to 20 GHz, 20 points a decade
NOISE_SWEEP = "dec 20 1e3 2e10"

# sw_g: the window's 50 % opening time in its own transient (s)
T_G = 3.0e-9
# sw_p: RST high between these 50 % points, then the quiet copy's window (capture timing:
# RST falls 20 ns before the window), and the long window of the close-step copies
T_RST = (2.0e-9, 42.0e-9)
T_WQ = 62.0e-9
W_CAPTURE = timing.WIDTH * 1e-9
W_LONG = 40.0e-9
# sw_c: ramps of 30 mV in 30 ns (1e6 V/s), the first 10 to 40 ns, the second 70 to 100 ns; the
# range (cb) or the window (cz) changes at 50 ns
SLOPE = 1e6

# block of each net of spice/corr_top.spice that an estimate may sit on
_NET_BLOCK = {**{n: "mult" for n in ("ECHO_P", "ECHO_N", "TMPL_P", "TMPL_N", "EPH", "EPL",
                                     "ENH", "ENL", "TPH", "TPL", "TNH", "TNL", "Z")},
              "B": "sw", "B7": "sw", "OUT": "amp"}
_SUPPLY = {"VSS": "0", "VDD": "vdd", "VREF": "vref"}


def estimates(path=CORR_TOP):
    """[(name, net1, net2, value)] of the capacitors CW* and CJ* of corr_top (the routes' and
    the pockets' estimates). Raises ValueError when the file holds none."""
    out = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^(C[WJ]\w*)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if m:
            out.append(m.groups())
    if not out:
        raise ValueError(f"{path}: no CW*/CJ* estimates found")
    return out


def estimate_lines(block, nets, suffix, path=CORR_TOP):
    """The estimates on the signal nets that `block` owns, placed on this deck's nets:
    nets maps corr_top's net names to the deck's (without the copy's suffix)."""
    lines = []
    for name, a, b, value in estimates(path):
        signal = [n for n in (a, b) if n not in _SUPPLY]
        if not signal or any(_NET_BLOCK.get(n) != block for n in signal):
            continue

        def net(n):
            return _SUPPLY[n] if n in _SUPPLY else f"{nets[n]}{suffix}"
        lines.append(f"{name}{suffix} {net(a)} {net(b)} {value} $ corr_top's estimate")
    return lines


def _head(title, header, netlist, options="method=gear", sparse=False):
    opts = [f".option {options}"]
    if sparse:
        opts.append("* KLU breaks .noise: the Sparse 1.3 solver for this deck")
        opts.append(".option sparse")
    return "\n".join([
        title,
        "*---------------------------------------------------------------- include",
        "* signoff's header (models, corner, temperature, seed, vdd, vref, iref_ua) and cells",
        f".include {header}",
        f".include {netlist}",
        "*---------------------------------------------------------------- options",
        *opts,
    ]) + "\n"


# ---------------------------------------------------------------- the multiplier

_MULT_NETS = {"ECHO_P": "ep", "ECHO_N": "en", "TMPL_P": "tp", "TMPL_N": "tn", "EPH": "eph",
              "EPL": "epl", "ENH": "enh", "ENL": "enl", "TPH": "tph", "TPL": "tpl",
              "TNH": "tnh", "TNL": "tnl", "Z": "z"}


def _mult_copy(c, echo_p, echo_n, tmpl_p, tmpl_n, path=False, iba_sink=True):
    """A multiplier as the IP joins it: four corr_term from 50 ohm sources (EMF twice the pin
    amplitude), corr_mult, its own corr_bias, corr_top's estimates. Z goes to a hold source
    through RZ (1 Tohm: open until the control holds it); with path, through the window path
    of a corr_sw whose window is on (R_S, the window gate, its Z side and channel), the far end
    B of which the hold then takes: Z sees at twice the carrier what it sees in a capture.
    Without iba_sink, corr_bias's IBA (iba{c}) is left for the deck's own corr_amp."""
    far = f"bl{c}" if path else f"z{c}"
    load = ([f"* Z into a window path, window on (WIN, EN high, RST low), short range",
             f"XSWL{c} z{c} bl{c} b7l{c} vref vdd vdd 0 0 0 vdd 0 corr_sw"] if path else [])
    return [
        f"* copy {c}: 50 ohm sources",
        f"VEP{c} sep{c} 0 {echo_p}",
        f"VEN{c} sen{c} 0 {echo_n}",
        f"VTP{c} stp{c} 0 {tmpl_p}",
        f"VTN{c} stn{c} 0 {tmpl_n}",
        f"RSEP{c} sep{c} ep{c} 50",
        f"RSEN{c} sen{c} en{c} 50",
        f"RSTP{c} stp{c} tp{c} 50",
        f"RSTN{c} stn{c} tn{c} 50",
        f"IIREF{c} 0 iref{c} {{iref_ua*1u}}",
        *(["* IBA sinks into a source inside its compliance (corr_amp's diode in the IP)",
           f"VIBA{c} iba{c} 0 0.8"] if iba_sink else []),
        f"* Z held at its open-circuit level once the .op has found it",
        f"VZ{c} zh{c} 0 dc {{vref}} ac 0",
        f"RZ{c} {far} zh{c} 1e12",
        *load,
        f"XTEP{c} ep{c} eph{c} epl{c} 0 corr_term",
        f"XTEN{c} en{c} enh{c} enl{c} 0 corr_term",
        f"XTTP{c} tp{c} tph{c} tpl{c} 0 corr_term",
        f"XTTN{c} tn{c} tnh{c} tnl{c} 0 corr_term",
        f"XM{c} eph{c} epl{c} enh{c} enl{c} tph{c} tpl{c} tnh{c} tnl{c} vfh{c} vfl{c} vgh{c} "
        f"vgl{c} z{c} vddm 0 corr_mult",
        f"XB{c} iref{c} pd vref vfh{c} vfl{c} vgh{c} vgl{c} iba{c} vdd 0 corr_bias",
        *estimate_lines("mult", _MULT_NETS, c),
    ]


def mult_stem(f_hz, a2=0.1):
    """Name of the gain deck at carrier f_hz and template amplitude a2 (V at the pin)."""
    return f"mult_f{f_hz / 1e6:.0f}" + ("" if a2 == 0.1 else f"_a{a2 * 1e3:.0f}")


def mult_tran(f_hz, header, netlist, a2=0.1, held=False):
    """Deck of the multiplier at carrier f_hz, template amplitude a2 at the pin: copies p0,
    p180 (echo at 0 and 180 degrees) and m90, p90 (echo at -90 and +90 degrees: sin(w(t - T/4))
    and its inverse, which start at zero), Z into a window path held at its far end; with held,
    two more copies h0, h180 with Z itself held (multam's definition of A_m). Prints fig
    iz_COPY, the mean of the current into the hold, per copy."""
    period = 1.0 / f_hz
    t1 = math.ceil(SETTLE / period) * period
    t2 = t1 + PERIODS * period
    copies = {"p0": (1, 0.0), "p180": (-1, 0.0), "m90": (1, period / 4), "p90": (-1, period / 4)}
    if held:
        copies.update({"h0": (1, 0.0), "h180": (-1, 0.0)})
    lines = [_head(f"model block {mult_stem(f_hz, a2)}: the multiplier at {f_hz / 1e9:.4g} GHz, "
                   f"template {a2 * 1e3:.0f} mV, echo at 0, 180, -90 and +90 degrees from it",
                   header, netlist),
             "*---------------------------------------------------------------- params",
             f".param f0 = {f_hz:.6e}",
             "* amplitudes at a matched pin (specification section 5: echo 25 mV, template 100 mV)",
             ".param va = 0.025",
             f".param vb = {a2:.6g}",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}",
             "* the multiplier's own supply (its stack current)",
             "VDDM vddm 0 {vdd}",
             "VREF vref 0 {vref}",
             "VPD pd 0 0"]
    for c, (sign, td) in copies.items():
        echo = f"dc 0 sin(0 {{{sign}*2*va}} {{f0}} {td:.6e})"
        echo_n = f"dc 0 sin(0 {{{-sign}*2*va}} {{f0}} {td:.6e})"
        lines += _mult_copy(c, echo, echo_n, "dc 0 sin(0 {2*vb} {f0})", "dc 0 sin(0 {-2*vb} {f0})",
                            path=not c.startswith("h"))
    far = {c: f"z{c}" if c.startswith("h") else f"bl{c}" for c in copies}
    lines += ["*---------------------------------------------------------------- probes",
              ".save " + " ".join(f"i(vz{c}) v({far[c]})" for c in copies),
              "*---------------------------------------------------------------- control",
              ".control",
              "* 1. operating point with the hold open, then the hold there (1 mohm)",
              "op"]
    for c in copies:
        lines += [f"let vz0{c} = v({far[c]})", f'set vz0{c} = "$&vz0{c}"']
    for c in copies:
        lines += [f"alter vz{c} dc = $vz0{c}", f"alter rz{c} resistance = 1e-3"]
    lines += [f"* 2. continuous sines; the mean current over {PERIODS} whole periods",
              f"tran 1e-12 {t2 + 0.05e-9:.6e} 0 4e-12"]
    for c in copies:
        lines += [f"meas tran iz{c} avg i(vz{c}) from={t1:.6e} to={t2:.6e} > /dev/null",
                  f'echo "fig iz_{c} = $&iz{c}"']
    lines += [f'echo "fig f0_hz = {f_hz:.6e}"', f'echo "fig a2_v = {a2:.6e}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _quiet_mult(c, iba_sink=True):
    return _mult_copy(c, "dc 0", "dc 0", "dc 0", "dc 0", iba_sink=iba_sink)


def mult_dc(header, netlist):
    """Deck of the quiet multiplier: V_Z0, stack current, I_Z at five levels of Z, Y_Z(f)."""
    c = "q"
    steps = {"m20": -0.020, "m1": -0.001, "z0": 0.0, "p1": 0.001, "p20": 0.020}
    lines = [_head("model block mult_dc: the multiplier with its inputs quiet: V_Z0, G_Z, Y_Z(f)",
                   header, netlist),
             "*---------------------------------------------------------------- params",
             "* none: corner params vdd, vref, iref_ua from signoff",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VDDM vddm 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             *_quiet_mult(c),
             "*---------------------------------------------------------------- probes",
             f".save v(z{c}) i(vz{c}) v(vref) i(vddm)",
             "*---------------------------------------------------------------- control",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "* 1. operating point, Z open",
             "op",
             f"let vz0 = v(z{c})",
             'set vz0 = "$&vz0"',
             f"let vz0_mv = 1000*(v(z{c}) - v(vref))",
             "let stack_ma = -1000*i(vddm)",
             'echo "fig vz0_mv = $&vz0_mv"',
             'echo "fig stack_ma = $&stack_ma"',
             "* 2. Z held at V_Z0 + dv through 1 mohm: the current from Z into the hold",
             f"alter rz{c} resistance = 1e-3"]
    for tag, dv in steps.items():
        lines += [f"let vset = {dv:.6e} + $vz0", 'set vset = "$&vset"',
                  f"alter vz{c} dc = $vset", "op", f"let i{tag} = i(vz{c})",
                  f'echo "fig iz_{tag} = $&i{tag}"']
    lines += ["* 3. admittance into Z at V_Z0: Y_Z = -I(VZ) / V(Z), AC 1 on the hold",
              f"alter vz{c} dc = $vz0",
              f"alter @vz{c}[acmag] = 1",
              "ac dec 10 1e6 3e9",
              f"let yz = -i(vz{c})/v(z{c})",
              "wrdata mult_yz.txt yz",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mult_noise(header, netlist):
    """Deck of the multiplier's output noise: .noise at Z (open at DC) referred to an AC current
    source at Z, which gives the short-circuit noise current density at Z (A^2/Hz)."""
    c = "q"
    lines = [_head("model block mult_noise: short-circuit noise current of the multiplier at Z",
                   header, netlist, sparse=True),
             "*---------------------------------------------------------------- params",
             "* none: corner params from signoff",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VDDM vddm 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             *_quiet_mult(c),
             "* the input of .noise: a current into Z (its noise-referred input is I_Z's noise)",
             f"IIN 0 z{c} dc 0 ac 1",
             "*---------------------------------------------------------------- probes",
             "* the noise vectors",
             "*---------------------------------------------------------------- control",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"noise v(z{c}) iin {NOISE_SWEEP}",
             "setplot previous",
             "let si = inoise_spectrum^2",
             "let sv = onoise_spectrum^2",
             "wrdata mult_noise.txt si sv",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the switches, bank, amp

_SW_NETS = {"B": "b", "B7": "b7", "OUT": "out"}


def _win_pulse(t50, width):
    """PULSE of a 0/VDD control with 200 ps edges whose 50 % points are t50 and t50 + width."""
    return (f"PULSE(0 {{vdd}} {t50 - 0.1e-9:.6e} 0.2n 0.2n {width - 0.2e-9:.6e} 1)")


def _bank_amp(c, iba_source=True):
    """corr_bank and corr_amp at B as the IP joins them, OUT loaded as the fixture loads it
    (2 pF), corr_top's estimates at B, B7 and OUT; IBA from a stand-in current of iref_ua, or
    without iba_source from whatever drives iba{c} (a corr_bias of the deck)."""
    return [f"XBK{c} b{c} b7{c} 0 corr_bank",
            *([f"IBA{c} vdd iba{c} dc {{iref_ua*1u}}"] if iba_source else []),
            f"XAMP{c} b{c} out{c} vref iba{c} pd vdd 0 corr_amp",
            f"COUT{c} out{c} 0 2p",
            *estimate_lines("sw", _SW_NETS, c),
            *estimate_lines("amp", _SW_NETS, c)]


def sw_g(header, netlist):
    """Deck of g(t), the window path's conductance from Z to B (R_S and the window gate) through
    a window of the capture's timing: copies gp (Z at VREF + DV) and gm (VREF - DV), B held at
    VREF; g = (I_B(gp) - I_B(gm)) / (2 DV), in which the gate edges' injection cancels.  Copies
    lp and lm, likewise with SEL high, give gl, the long range's path."""
    lines = [_head("model block sw_g: the window path's conductance through a capture window",
                   header, netlist),
             "*---------------------------------------------------------------- params",
             f".param dv = {DV}",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VREF vref 0 {vref}",
             "* EN as the sequencer's bridge gives it, RST low, SEL low (short) or high (long)",
             "VEN en 0 {vdd}", "VRST rst 0 0", "VSELS sels 0 0", "VSELL sell 0 {vdd}"]
    for c, sign, sel in (("gp", "+", "sels"), ("gm", "-", "sels"),
                         ("lp", "+", "sell"), ("lm", "-", "sell")):
        lines += [f"* copy {c}: Z at VREF {sign} dv, B at VREF, WIN from 50 ohm, 200 ps edges",
                  f"VZ{c} z{c} 0 {{vref{sign}dv}}",
                  f"VB{c} b{c} 0 {{vref}}",
                  f"VWIN{c} wins{c} 0 {_win_pulse(T_G, W_CAPTURE)}",
                  f"RWIN{c} wins{c} win{c} 50",
                  f"XSW{c} z{c} b{c} b7{c} vref win{c} en rst {sel} 0 vdd 0 corr_sw"]
    t_mid = T_G + W_CAPTURE / 2
    lines += ["*---------------------------------------------------------------- probes",
              ".save i(vbgp) i(vbgm) i(vblp) i(vblm) v(xswgp.ns) v(xswgm.ns)",
              "*---------------------------------------------------------------- control",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              f"tran 5e-12 {T_G + W_CAPTURE + 3e-9:.6e} 0 5e-12",
              "let g = (i(vbgp) - i(vbgm))/(2*0.01)",
              "let gl = (i(vblp) - i(vblm))/(2*0.01)",
              "wrdata sw_g.txt g gl",
              "* R_S and R_on at the window's middle, from the far side ns of R_S",
              f"meas tran ibp find i(vbgp) at={t_mid:.6e} > /dev/null",
              f"meas tran ibm find i(vbgm) at={t_mid:.6e} > /dev/null",
              f"meas tran vnp find v(xswgp.ns) at={t_mid:.6e} > /dev/null",
              f"meas tran vnm find v(xswgm.ns) at={t_mid:.6e} > /dev/null",
              "let idif = (ibp - ibm)/2",
              "let vndif = (vnp - vnm)/2",
              "let rs_ohm = (0.01 - vndif)/idif",
              "let ron_ohm = vndif/idif",
              'echo "fig rs_ohm = $&rs_ohm"',
              'echo "fig ron_ohm = $&ron_ohm"',
              f'echo "fig t_open_s = {T_G:.6e}"',
              f'echo "fig width_s = {W_CAPTURE:.6e}"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sw_mult(c, offset):
    """Z's source of a sw_p copy: the quiet multiplier as the IP joins it (_mult_copy), its Z
    through a DC offset to the switch's Z (zs), its corr_bias's IBA into the copy's amp."""
    return _quiet_mult(c, iba_sink=False) + [f"VOFF{c} zs{c} z{c} dc {offset}"]


def sw_p(header, netlist):
    """Deck of the pedestals, Z driven by the quiet multiplier: copy q, a quiet capture (RST,
    then a capture window 20 ns later); copies pp, pm, Z offset by +/- DV from its open level,
    RST, then a 40 ns window that settles B to Z before it closes: the close step's dependence
    on V_B."""
    t_rise, t_fall = T_RST
    rst = (f"PWL(0 0 {t_rise - 0.1e-9:.6e} 0 {t_rise + 0.1e-9:.6e} {{vdd}} "
           f"{t_fall - 0.1e-9:.6e} {{vdd}} {t_fall + 0.1e-9:.6e} 0)")
    lines = [_head("model block sw_p: pedestal steps of a quiet capture; the close step against "
                   "V_B", header, netlist),
             "*---------------------------------------------------------------- params",
             f".param dv = {DV}",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VDDM vddm 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             "VEN en 0 {vdd}", "VSEL sel 0 0",
             "* RST from 50 ohm, 200 ps edges: high 2 to 42 ns",
             f"VRST rsts 0 {rst}",
             "RRST rsts rst 50"]
    for c, offset, width in (("q", "0", W_CAPTURE), ("pp", "{dv}", W_LONG),
                             ("pm", "{-dv}", W_LONG)):
        lines += [f"* copy {c}: Z from the multiplier, offset {offset.strip('{}')}",
                  *_sw_mult(c, offset),
                  f"VWIN{c} wins{c} 0 {_win_pulse(T_WQ, width)}",
                  f"RWIN{c} wins{c} win{c} 50",
                  f"XSW{c} zs{c} b{c} b7{c} vref win{c} en rst sel 0 vdd 0 corr_sw",
                  *_bank_amp(c, iba_source=False)]
    t_close_q = T_WQ + W_CAPTURE
    t_close_p = T_WQ + W_LONG
    lines += ["*---------------------------------------------------------------- probes",
              ".save v(bq) v(bpp) v(bpm)",
              "*---------------------------------------------------------------- control",
              ".control",
              f"tran 10e-12 {t_close_p + 6e-9:.6e} 0 20e-12",
              "* quiet copy: B while RST holds it, after RST's fall, before the close edge, after",
              f"meas tran vq0 find v(bq) at={t_fall - 0.5e-9:.6e} > /dev/null",
              f"meas tran vq1 find v(bq) at={T_WQ - 0.5e-9:.6e} > /dev/null",
              f"meas tran vq2 find v(bq) at={t_close_q - 0.28e-9:.6e} > /dev/null",
              f"meas tran vq3 find v(bq) at={t_close_q + 5e-9:.6e} > /dev/null",
              "let rst_step_mv = 1000*(vq1 - vq0)",
              "let open_step_mv = 1000*(vq2 - vq1)",
              "let close_step_mv = 1000*(vq3 - vq2)",
              "let vq0_mv = 1000*vq0",
              'echo "fig rst_step_mv = $&rst_step_mv"',
              'echo "fig open_step_mv = $&open_step_mv"',
              'echo "fig close_step_mv = $&close_step_mv"',
              "* B before the long window's close edge (settled to Z) and after it",
              f"meas tran vpb find v(bpp) at={t_close_p - 0.28e-9:.6e} > /dev/null",
              f"meas tran vpa find v(bpp) at={t_close_p + 5e-9:.6e} > /dev/null",
              f"meas tran vmb find v(bpm) at={t_close_p - 0.28e-9:.6e} > /dev/null",
              f"meas tran vma find v(bpm) at={t_close_p + 5e-9:.6e} > /dev/null",
              "let vb_before_mv = 1000*(vpb - vmb)",
              "let vb_after_mv = 1000*(vpa - vma)",
              'echo "fig close_before_mv = $&vb_before_mv"',
              'echo "fig close_after_mv = $&vb_after_mv"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sw_c(header, netlist):
    """Deck of the capacitances and of the range gate and hold leakage (.op):
    cs, cl: B driven by .ac at 1 MHz, SEL low (cs) and high (cl): all that B holds, short and
        long range (bank, switches, amp, estimates), quasi-static as swreset reads them (a ramp
        on B reads c_long low through the range gate's R_on, which grows along it);
    cz: Z ramped, the window closed then open (B with the bank and amp): the Z side of the
        switch, then all that a current into Z charges;
    rp, rm: SEL high, B at VREF +/- DV, B7 at VREF: the range gate's conductance;
    kp, km: window closed, B at VREF +/- DV: the leakage from B and its slope."""
    ramp = (f"PWL(0 {{vref}} 10n {{vref}} 40n {{vref+30e-9*{SLOPE:g}}} 60n {{vref}} 70n {{vref}} "
            f"100n {{vref+30e-9*{SLOPE:g}}})")
    lines = [_head("model block sw_c: capacitances at B and Z, range gate, hold leakage",
                   header, netlist),
             "*---------------------------------------------------------------- params",
             f".param dv = {DV}",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             "* copies cs, cl: B at VREF with an ac drive, SEL low (short) and high (long)",
             "VZcs zcs 0 {vref}",
             "VBcs bcs 0 dc {vref} ac 1",
             "XSWcs zcs bcs b7cs vref 0 vdd 0 0 0 vdd 0 corr_sw",
             *_bank_amp("cs"),
             "VZcl zcl 0 {vref}",
             "VBcl bcl 0 dc {vref} ac 1",
             "XSWcl zcl bcl b7cl vref 0 vdd 0 vdd 0 vdd 0 corr_sw",
             *_bank_amp("cl"),
             "* copy cz: Z ramped; WIN steps high at 50 ns from 50 ohm; B floats on the bank",
             f"VZcz zcz 0 {ramp}",
             "VWINcz winscz 0 PWL(0 0 49.9n 0 50.1n {vdd})",
             "RWINcz winscz wincz 50",
             "XSWcz zcz bcz b7cz vref wincz vdd 0 0 0 vdd 0 corr_sw",
             *_bank_amp("cz")]
    for c, sign in (("rp", "+"), ("rm", "-")):
        lines += [f"* copy {c}: range gate on, B at VREF {sign} dv, B7 at VREF",
                  f"VZ{c} z{c} 0 {{vref}}", f"VB{c} b{c} 0 {{vref{sign}dv}}",
                  f"VB7{c} b7{c} 0 {{vref}}",
                  f"XSW{c} z{c} b{c} b7{c} vref 0 vdd 0 vdd 0 vdd 0 corr_sw"]
    for c, sign in (("kp", "+"), ("km", "-")):
        lines += [f"* copy {c}: window closed, short range, B at VREF {sign} dv",
                  f"VZ{c} z{c} 0 {{vref}}", f"VB{c} b{c} 0 {{vref{sign}dv}}",
                  f"XSW{c} z{c} b{c} b7{c} vref 0 vdd 0 0 0 vdd 0 corr_sw"]
    lines += ["*---------------------------------------------------------------- probes",
              ".save i(vbcs) i(vbcl) i(vzcz) i(vb7rp) i(vb7rm) i(vbkp) i(vbkm)",
              "*---------------------------------------------------------------- control",
              ".control",
              "* 1. .op at t = 0: range gate and leakage copies",
              "op",
              "let g_range_ms = 1000*(i(vb7rp) - i(vb7rm))/(2*0.01)",
              "let ileak_pa = -1e12*(i(vbkp) + i(vbkm))/2",
              "let gleak_ps = -1e12*(i(vbkp) - i(vbkm))/(2*0.01)",
              'echo "fig g_range_ms = $&g_range_ms"',
              'echo "fig ileak_pa = $&ileak_pa"',
              'echo "fig gleak_ps = $&gleak_ps"',
              "* 2. all that B holds: C = Im(I) / omega at 1 MHz",
              "ac lin 1 1e6 1e6",
              "let c_short_pf = -imag(i(vbcs))/(2*pi*1e6)*1e12",
              "let c_long_pf = -imag(i(vbcl))/(2*pi*1e6)*1e12",
              'echo "fig c_short_pf = $&c_short_pf"',
              'echo "fig c_long_pf = $&c_long_pf"',
              "* 3. the ramp on Z",
              "tran 10e-12 100e-9 0 50e-12",
              "meas tran izc avg i(vzcz) from=25n to=40n > /dev/null",
              "meas tran izo avg i(vzcz) from=88n to=100n > /dev/null",
              f"let c_zsw_pf = -izc/{SLOPE:g}*1e12",
              f"let c_open_pf = -izo/{SLOPE:g}*1e12",
              'echo "fig c_zsw_pf = $&c_zsw_pf"',
              'echo "fig c_open_pf = $&c_open_pf"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sw_noise(header, netlist):
    """Deck of the switches' noise: copy n1, window on, Z from an ideal source (the input of
    .noise): input-referred noise = the series noise voltage of R_S and the window gate; copy n2,
    RST high (reset on, window off): the noise at B, whose integral is kT/C at B."""
    lines = [_head("model block sw_noise: series noise of the window path; the reset's kT/C",
                   header, netlist, sparse=True),
             "*---------------------------------------------------------------- params",
             "* none: corner params from signoff",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             "* copy n1: window on (WIN, EN high, RST low), short range",
             "VZn1 zn1 0 dc {vref} ac 1",
             "XSWn1 zn1 bn1 b7n1 vref vdd vdd 0 0 0 vdd 0 corr_sw",
             *_bank_amp("n1"),
             "* copy n2: reset on (RST high), window gated off by it",
             "VZn2 zn2 0 dc {vref} ac 1",
             "XSWn2 zn2 bn2 b7n2 vref vdd vdd vdd 0 0 vdd 0 corr_sw",
             *_bank_amp("n2"),
             "*---------------------------------------------------------------- probes",
             "* the noise vectors",
             "*---------------------------------------------------------------- control",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"noise v(bn1) vzn1 {NOISE_SWEEP}",
             "setplot previous",
             "let sv = inoise_spectrum^2",
             "wrdata sw_noise.txt sv",
             f"noise v(bn2) vzn2 {NOISE_SWEEP}",
             "let vn2 = onoise_total^2",
             'echo "fig reset_noise_v2 = $&vn2"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def amp(header, netlist):
    """Deck of the readout: corr_amp at a gain of 4 with 2 pF and corr_top's estimate on OUT.
    Copy a: INP from an ideal source: DC gain and offset (INP at VREF, +/- 10 mV), .ac from
    INP to OUT. Copy n: INP on a stand-in of the bank's 4.95 pF with a noiseless 1 Gohm to VREF
    (a VCCS): .noise at OUT."""
    lines = [_head("model block amp: readout gain, offset, bandwidth and output noise",
                   header, netlist, sparse=True),
             "*---------------------------------------------------------------- params",
             "* none: corner params from signoff",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             "* copy a",
             "VINa inpa 0 dc {vref} ac 1",
             "IBAa vdd ibaa dc {iref_ua*1u}",
             "XAMPa inpa outa vref ibaa pd vdd 0 corr_amp",
             "COUTa outa 0 2p",
             *estimate_lines("amp", _SW_NETS, "a"),
             "* copy n",
             "CBn inpn 0 4.95p",
             "GDCn inpn vref inpn vref 1e-9",
             "IINn 0 inpn dc 0 ac 1",
             "IBAn vdd iban dc {iref_ua*1u}",
             "XAMPn inpn outn vref iban pd vdd 0 corr_amp",
             "COUTn outn 0 2p",
             *estimate_lines("amp", _SW_NETS, "n"),
             "*---------------------------------------------------------------- probes",
             "* all (the noise vectors are not saved under a .save list)",
             "*---------------------------------------------------------------- control",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             "op",
             "let offset_mv = 1000*(v(outa) - v(vref))",
             'echo "fig offset_mv = $&offset_mv"',
             "let vp = v(vref) + 0.01",
             'set vp = "$&vp"',
             "let vm = v(vref) - 0.01",
             'set vm = "$&vm"',
             "alter vina dc = $vp", "op", "let vo = v(outa)", 'set vop = "$&vo"',
             "alter vina dc = $vm", "op", "let vo = v(outa)", 'set vom = "$&vo"',
             "let gain_dc = ($vop - $vom)/0.02",
             'echo "fig gain_dc = $&gain_dc"',
             "let vr = v(vref)", 'set vr = "$&vr"', "alter vina dc = $vr",
             "ac dec 20 1e5 2e9",
             "let h = v(outa)",
             "wrdata amp_ac.txt h",
             f"noise v(outn) iinn {NOISE_SWEEP}",
             "setplot previous",
             "let so = onoise_spectrum^2",
             "wrdata amp_noise.txt so",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# carrier frequencies of the gain's sweep (architecture: 4.09 to 4.61 GHz), at the stated
# template amplitude; and the template amplitudes of the compression runs at 4.35 GHz, down to
# 10 mV so that a triangle's flanks below the fit carry 0.1% of its product
FREQS = (4.09e9, 4.22e9, 4.35e9, 4.48e9, 4.61e9)
F_REF = 4.35e9
A2_REF = 0.100
AMPS = (0.050, 0.025, 0.010)


def block_decks(header, netlist, freqs=FREQS, amps=AMPS):
    """{stem: deck text} of every block deck."""
    decks = {mult_stem(f): mult_tran(f, header, netlist, held=(f == F_REF)) for f in freqs}
    decks.update({mult_stem(F_REF, a): mult_tran(F_REF, header, netlist, a) for a in amps})
    decks.update({"mult_dc": mult_dc(header, netlist), "mult_noise": mult_noise(header, netlist),
                  "sw_g": sw_g(header, netlist), "sw_p": sw_p(header, netlist),
                  "sw_c": sw_c(header, netlist), "sw_noise": sw_noise(header, netlist),
                  "amp": amp(header, netlist)})
    return decks
