window: the response with the window's close moved around its optimum
* One transient: in-phase and anti-phase short captures for each close shift of
* meas/plans.py CLOSE_SHIFTS (-1, -0.3, 0, +0.3, +1 ns), the shift applied to the capture's
* windows only. Post script meas/post.py window prints response_mv at the nominal close and
* close_SHIFT_pct, the response's change against it (m: earlier, p: later).

*---------------------------------------------------------------- include
.include $ROOT/build/stim/window.inc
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
.save v(out) v(win) v(rst) v(xdut.en)

*---------------------------------------------------------------- control
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p $&tstop 0 1n
let out = v(out)
let win = v(win)
let en = v(xdut.en)
let rst = v(rst)
wrdata window.txt out win en rst
.endc
.end
