* run at sf, 1.1 V, 70 C, res high, cap high
.param MC_MM_SWITCH=0
.include cells.spice
