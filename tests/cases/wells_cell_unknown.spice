.subckt cell INP SN VDD VSS
XQ1 VDD INP SN VSS sky130_fd_pr__npn_05v5_W5p00L5p00 $ no capacitance run for this one
.ends
