# corr_seq.sdc: timing of the capture sequencer (rtl/corr_seq.sv) at the IP's pins.
#
# Times in ns, counted from CLK's rising edge at the CLK pin (architecture section 5):
#   a window's centre lies 62.5 ns before a CLK rise; a window is 3.98 ns wide (it opens 1.0 ns
#   before the 4.28 ns envelope and closes 1.3 ns before its end), so a window closes
#   62.5 - 3.98/2 = 60.51 ns before a CLK rise and the next one opens 125 - 62.5 - 1.99 = 60.51 ns
#   after it; RST is 40 ns high and falls 20 ns before the first window to capture, so it falls
#   60.51 - 20 = 40.51 ns after a CLK rise (84.49 ns before the next) and rises 0.51 ns after one.
# Every port delay below carries the margin `margin` toward its tight side: the skew between CLK
# and the control lines at the pins (the host's timing generator and its routes), 5 ns, 25 times
# the 200 ps edges and 4% of the period.
#
# The logic: two D latches (sky130hd dlrtp) transparent while RST is high (SEL, armed), reset by
# PD; a 3-bit count and DONE in flops cleared asynchronously by RST or PD (dfrtp), so RST's and
# PD's falls meet recovery and removal checks against CLK, which this file times.

set period  125.0   ;# 8 MHz PRF
set margin    5.0   ;# CLK against the control lines at the pins, see above
set rst_rise  0.51  ;# RST rises 0.51 ns after a CLK rise (40.51 - 40)
set rst_fall 40.51  ;# RST falls 40.51 ns after a CLK rise
set win_gap  60.51  ;# a window closes 60.51 ns before a CLK rise; the next opens 60.51 ns after

create_clock -name CLK -period $period [get_ports CLK]

# The latches' enable is RST, a data pin for STA, which leaves a latch and all that passes
# through it untimed unless a clock reaches its gate. This clock stands for RST at the latches'
# gates: one pulse each capture, at the same phase of CLK in every capture, so the PRF period;
# high from RST's rise (0.51) to its fall (40.51).
# It starts at the gates, not at the RST pin, so that RST's other loads (the count's clear, EN)
# stay data paths with RST's input delays; RST's route to the gates (input buffer, under 1 ns)
# is not in it: a later closing only eases RANGE's and PD's checks below, and delays what the
# latches pass by as much, against 17 ns of slack or more. Its edges are nominal; the margin is in
# the delays of RANGE and PD, the latches' data and reset. The clock tree is built for CLK only
# (CTS_ARGS in config.mk).
# What the latches pass is first sampled at the CLK rise 124.49 ns after they open (84.49 ns
# after RST's fall), the default setup relation, and lets a window through 20 ns after RST falls.
create_clock -name RST_GATE -period $period \
    -waveform [list $rst_rise $rst_fall] \
    [all_registers -level_sensitive -clock_pins]

# ---- inputs: the host's 200 ps edges ----
set_input_transition 0.2 [get_ports {CLK RST RANGE PD}]

# RST: each edge its own delay.
#   rise: 0.51 - 5 = -4.49 earliest, 0.51 + 5 = 5.51 latest (it clears the count and opens the
#         latches; the clear's assertion has no check, EN's fall is timed to the outputs)
#   fall: 40.51 - 5 = 35.51 earliest: removal against the CLK rise before it;
#         40.51 + 5 = 45.51 latest: recovery against the CLK rise after it, and EN's rise
set_input_delay -clock CLK -rise -min [expr {$rst_rise - $margin}] [get_ports RST]
set_input_delay -clock CLK -rise -max [expr {$rst_rise + $margin}] [get_ports RST]
set_input_delay -clock CLK -fall -min [expr {$rst_fall - $margin}] [get_ports RST]
set_input_delay -clock CLK -fall -max [expr {$rst_fall + $margin}] [get_ports RST]

# RANGE changes only while RST is high (SEL latches it then):
#   0.51 - 5 = -4.49 earliest: from RST's rise, less the margin;
#   40.51 - 5 = 35.51 latest: settled the margin ahead of RST's fall, which closes the latch
#   (the latch's setup check against RST_GATE's fall)
set_input_delay -clock CLK -min [expr {$rst_rise - $margin}] [get_ports RANGE]
set_input_delay -clock CLK -max [expr {$rst_fall - $margin}] [get_ports RANGE]

# PD falls well ahead of a capture: RST is low then, the latches are closed and reset, and armed
# is 0, so every count flop's D equals its cleared value. The architecture sets no phase of CLK
# for PD; these delays place its edges between the CLK rise and RST's fall slot, the margin clear
# of both, where this file's RST pulse is still high: the flops' recovery and removal against
# CLK and the latches' recovery against RST_GATE's fall are timed there, each at least as tight
# as for a fall at the same phase with RST low (the latches then closed until the next capture).
#   0 + 5 = 5 earliest: removal against the CLK rise before it
#   40.51 - 5 = 35.51 latest: recovery against RST_GATE's fall and the next CLK rise
set_input_delay -clock CLK -min $margin [get_ports PD]
set_input_delay -clock CLK -max [expr {$rst_fall - $margin}] [get_ports PD]

# ---- outputs ----
# EN must settle after the CLK rise that counts a window before the next window opens, 60.51 ns
# later, so its external setup is 125 - 60.51 = 64.49, plus the margin: 69.49 (settled 5 ns before
# the window opens). It must not change before the window it passes has closed, 60.51 ns before
# that CLK rise, so its external hold is -60.51, plus the margin: a min delay of
# 60.51 - 5 = 55.51. The same bounds hold EN's rise at RST's fall (20 ns before the first window).
# SEL joins B7 to B and DONE tells the host that B holds: both settle, like EN, before the next
# window and stay put through the last one.
set_output_delay -clock CLK -max [expr {$period - $win_gap + $margin}] [get_ports {EN SEL DONE}]
set_output_delay -clock CLK -min [expr {$win_gap - $margin}] [get_ports {EN SEL DONE}]

# Loads (estimates, pF): EN drives corr_sw's NAND3 (5 um of gate) and SEL its range-gate
# inverter (12 um), each with a short route; DONE leaves the IP for the host's logic.
set_load 0.02 [get_ports EN]
set_load 0.04 [get_ports SEL]
set_load 0.05 [get_ports DONE]
