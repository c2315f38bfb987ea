.subckt cell INP INN SN SP VDD VSS
CW1 INP VDD 5f $ p-well
CW2 VSS INP 33f $ n-well
XQ1 VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ first
XQ2 VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second
XQ3 VSS INP SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ third
.ends
