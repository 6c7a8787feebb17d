capture: in-phase minus anti-phase output and active power, short range (architecture section 6)
* One transient (d_cosim's Icarus starts once per run): an in-phase short-range capture (window
* 0), then an anti-phase one (window 3), each with its own RST and read 100 ns after its first
* uncaptured window (meas/plans.py). WIN recurs every PRF period; each capture's pulses fill its
* window and the next one, so a window that leaks past EN shows in the figure (review R3).
* Post script meas/post.py capture prints:
*   response_mv   = 1000 (OUT(in) - OUT(anti)) at the readouts, sign kept
*   power_mw      = mean power from VDD, VREF and IREF, RST to the first readout (-V.I)
*   windows_short = windows that EN passed in the in-phase capture (must be 1)
*   vref_*_ua     = |mean I(VREF)| before the first RST, at rest, at the readouts
* The record also keeps B, the bank node, for the datasheet's capture plot (make plots).

*---------------------------------------------------------------- include
.include $ROOT/build/stim/capture.inc
.include $ROOT/bench/fixture.sp
.include $ROOT/spice/corr_top.spice
.model corr_seq_vlog d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/corr_seq_cosim.vvp"]

*---------------------------------------------------------------- options
* none beyond signoff's [spice] options

*---------------------------------------------------------------- params
* corner params vdd, vref, iref_ua from signoff; the plan's tstop and iref_on from the stimulus

*---------------------------------------------------------------- sources, DUT
* bench/fixture.sp

*---------------------------------------------------------------- probes
.save v(out) v(xdut.b) v(win) v(rst) v(xdut.en) v(vdd) v(vref) v(iref) i(vvdd) i(vvref)

*---------------------------------------------------------------- control
.control
set wr_singlescale
set wr_vecnames
* 15 digits: near breakpoints the time steps lie femtoseconds apart
set numdgt=15
tran 10p $&tstop 0 1n
let out = v(out)
let b = v(xdut.b)
let win = v(win)
let en = v(xdut.en)
let rst = v(rst)
let vdd = v(vdd)
let vref = v(vref)
let iref = v(iref)
let ivdd = i(vvdd)
let ivref = i(vvref)
wrdata capture.txt out b win en rst vdd vref iref ivdd ivref
.endc
.end
