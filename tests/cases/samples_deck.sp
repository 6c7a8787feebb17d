* run at ss, 1.71 V, 85 C, res high, cap high
.param MC_MM_SWITCH=1
.option seed=26 reltol=1e-4
.temp 85
.include cells.spice
.end
