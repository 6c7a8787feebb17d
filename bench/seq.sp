* seq: corr_seq (RTL in d_cosim, Icarus) through its bridges, a short-range then a long-range capture
*
* Time plan (50 % points), from meas/timing.py through build/stim/timing.inc: CLK rises at
* k 125 ns; each window opens t_clk_after_open before a CLK rise and lasts t_width. PD falls
* at 50 ns.
*   short: RANGE 0, RST high 60 to 20 ns before the window at topen + 125 ns opens.
*   long:  RANGE 1 at 300 ns, RST likewise before the window at topen + 500 ns; RANGE falls
*          again at 1000 ns, which SEL must ignore.

*----------------------------------------------------------------
* Include
*----------------------------------------------------------------
* no analog cells; signoff supplies models, .temp and {vdd}.
* d_cosim loads $ROOT/build/rtl/corr_seq_cosim.vvp (make rtl).
.include $ROOT/build/stim/timing.inc

*----------------------------------------------------------------
* Options
*----------------------------------------------------------------
.option noinit

*----------------------------------------------------------------
* Parameters
*----------------------------------------------------------------
.param tprf  = {t_prf}
.param tedge = {t_edge}
.param topen = {t_prf - t_clk_after_open}
.param tpd   = 50n       $ PD falls
.param trst1 = {topen + tprf - 60n}
.param trst2 = {topen + 4*tprf - 60n}
.param twrst = 40n       $ RST high time
.param trng1 = 300n      $ RANGE rises (between the captures)
.param trng0 = 1000n     $ RANGE falls (inside the long capture: SEL must hold)
.param tstop = 1600n     $ past the 9th window of the long range
.param rs    = 50        $ source impedance of each control input
.param cin   = 50f       $ pin and wiring load at each control input
.csparam vh    = {vdd/2}
.csparam tsplt = {trst2 - 10n}
.csparam tpdf  = {tpd}
.csparam tend  = {tstop}

*----------------------------------------------------------------
* Sources
*----------------------------------------------------------------
* ideal CMOS drivers 0 / vdd behind 50 ohm
VPD  pd_s  0 PWL(0 {vdd} {tpd-tedge/2} {vdd} {tpd+tedge/2} 0)
VRNG rng_s 0 PWL(0 0 {trng1-tedge/2} 0 {trng1+tedge/2} {vdd} {trng0-tedge/2} {vdd} {trng0+tedge/2} 0)
VRST rst_s 0 PWL(0 0
+ {trst1-tedge/2} 0 {trst1+tedge/2} {vdd} {trst1+twrst-tedge/2} {vdd} {trst1+twrst+tedge/2} 0
+ {trst2-tedge/2} 0 {trst2+tedge/2} {vdd} {trst2+twrst-tedge/2} {vdd} {trst2+twrst+tedge/2} 0)
VCLK clk_s 0 PULSE(0 {vdd} {tprf-tedge/2} {tedge} {tedge} {tprf/2-tedge} {tprf})
VWIN win_s 0 PULSE(0 {vdd} {topen-tedge/2} {tedge} {tedge} {t_width-tedge} {tprf})

RPD  pd_s  pd  {rs}
RRNG rng_s rng {rs}
RRST rst_s rst {rs}
RCLK clk_s clk {rs}
RWIN win_s win {rs}
CPD  pd  0 {cin}
CRNG rng 0 {cin}
CRST rst 0 {cin}
CCLK clk 0 {cin}
CWIN win 0 {cin}

*----------------------------------------------------------------
* DUT
*----------------------------------------------------------------
* one threshold at vdd/2: no unknown band, which Verilog would see as a
* second edge (review R4); 10 ps stands for the input buffer
AIN [pd rng rst clk] [pd_d rng_d rst_d clk_d] to_dig
.model to_dig adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* corr_seq_cosim: din = {PD, RANGE, RST, CLK}, dout = {DONE, SEL, EN}
* 200 ps output delay stands for a few sky130hd gates
ASEQ [pd_d rng_d rst_d clk_d] [done_d sel_d en_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/corr_seq_cosim.vvp"]

* outputs as corr_sw sees them: full swing, unknown drives low
AOUT [done_d sel_d en_d] [done sel en] to_ana
.model to_ana dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

*----------------------------------------------------------------
* Probes
*----------------------------------------------------------------
* a second bridge drives unknown high: where it parts from the first by
* more than vdd/2, the bit was unknown
AUNK [done_d sel_d en_d] [done_x sel_x en_x] to_ana_x
.model to_ana_x dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p

.save v(win) v(en) v(sel) v(done) v(rst) v(clk) v(rng) v(pd) v(en_x) v(sel_x) v(done_x)

*----------------------------------------------------------------
* Control
*----------------------------------------------------------------
.control
tran 10p $&tend 0 1n

* windows that overlap EN high: rising edges of (WIN high).(EN high)
let ov   = (v(win) gt vh) * (v(en) gt vh)
let npt  = length(ov)
let rise = (ov[1,npt-1] - ov[0,npt-2]) gt 0.5
let tr   = time[1,npt-1]
let windows_short = floor(mean(rise * (tr lt tsplt)) * (npt-1) + 0.5)
let windows_long  = floor(mean(rise * (tr gt tsplt)) * (npt-1) + 0.5)

* DONE high throughout the last 5 ns of each capture
let endsh = (time gt tsplt - 5e-9) * (time lt tsplt)
let endlg = time gt tend - 5e-9
let done_short = vecmin((v(done) gt vh) + (1 - endsh))
let done_long  = vecmin((v(done) gt vh) + (1 - endlg))

* output bits ever unknown after PD falls
let aft = time gt tpdf
let unk_en   = vecmax(aft * abs(v(en)   - v(en_x)))   gt vh
let unk_sel  = vecmax(aft * abs(v(sel)  - v(sel_x)))  gt vh
let unk_done = vecmax(aft * abs(v(done) - v(done_x))) gt vh
let unknown_bits = unk_en + unk_sel + unk_done

echo "windows_short = $&windows_short"
echo "windows_long = $&windows_long"
echo "done_short = $&done_short"
echo "done_long = $&done_long"
echo "unknown_bits = $&unknown_bits"
.endc

.end
