.subckt lowba_wells INP INN SN SP BNR BNC BPR IMP VDD VSS

* well junctions: the kit's card less what the extracted core carries on that net
* (pw2dn 0.389 fF/um2 and 0.374 fF/um of edge, ps2nw 0.092 fF/um2 and 0.58 fF/um);
* areas and edges from layout/lowba_core.py --wells, extracted well capacitance from signoff extract.
* The kit's pw2dn and ps2nw diode cards carry a series resistance near 1e-11 ohm, which leaves
* ngspice's node currents uncertain by 15 uA, so the bipolars below carry the junctions' dc currents
* and these capacitors their charge.
CWN1 INP VDD 80f $ n-pair p-wells, 201 um2 and 81 um: 108 fF less 28 fF
CWN2 INN VDD 54f $ n-pair p-wells, 115 um2 and 67 um: 70 fF less 16 fF
CWP1 VSS INP 57f $ p-pair n-wells, 417 um2 and 121 um: 109 fF less 51 fF
CWP2 VSS INN 47f $ p-pair n-wells, 233 um2 and 103 um: 81 fF less 34 fF
CWB1 BNR VDD 200f $ bottom rail p-well, 604 um2 and 121 um: 280 fF less 81 fF
CWB2 BNC VDD 104f $ bottom cascode p-well, 300 um2 and 73 um: 144 fF less 40 fF
CWT1 VSS BPR 87f $ top rail n-well, 1673 um2 and 228 um: 286 fF less 199 fF
CWT2 VSS IMP 38f $ top cascode n-well, 296 um2 and 80 um: 74 fF less 36 fF

* n-pair sources: n+ source, p-well, deep n-well
XQN1A VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ five 2 um2 emitters for 10 um2 of source
XQN1B VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of five
XQN1C VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ third of five
XQN1D VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fourth of five
XQN1E VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fifth of five
XQN2A VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ as XQN1A
XQN2B VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of five
XQN2C VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ third of five
XQN2D VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fourth of five
XQN2E VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fifth of five

* p-pair sources: p+ source, n-well, substrate
XQP1A VSS INP SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ two 11.6 um2 emitters for 18 um2, pessimistic
XQP1B VSS INP SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ second of two
XQP2A VSS INN SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as XQP1A
XQP2B VSS INN SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ second of two

* bottom mirror sources in their p-wells
XQB1A VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ rail sources, 10 um2 in five
XQB1B VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of five
XQB1C VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ third of five
XQB1D VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fourth of five
XQB1E VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ fifth of five
XQB2A VDD BNC BNR VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ input cascode source, 4 um2 in two
XQB2B VDD BNC BNR VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of two

* top mirror sources in their n-wells
XQT1A VSS BPR VDD sky130_fd_pr__pnp_05v5_W3p40L3p40 $ nine rail sources, 18 um2 in two
XQT1B VSS BPR VDD sky130_fd_pr__pnp_05v5_W3p40L3p40 $ second of two
XQT2A VSS IMP BPR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ reference cascode source, 2 um2 in four
XQT2B VSS IMP BPR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ second of four
XQT2C VSS IMP BPR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ third of four
XQT2D VSS IMP BPR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ fourth of four

* The output cascodes' sources (FN2, FP1, FP2) sit under 0.15 V forward and are inner nets of the
* core, so their bipolars, which would carry femtoamperes, are left out.
.ends
