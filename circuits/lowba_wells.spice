.subckt lowba_wells INP INN SN SP BNR BNC BPR IMP VDD VSS

* well junctions: the kit's card (pw2dn 0.389 fF/um2 and 0.374 fF/um of edge, ps2nw 0.092 fF/um2
* and 0.58 fF/um) less what the extracted core carries between the well and its rail, less the
* base-collector capacitance of the well's own bipolars below (12.6 fF a npn_05v5_W1p00L2p00,
* 12.1 fF a pnp_05v5_W3p40L3p40, 4.9 fF a pnp_05v5_W0p68L0p68, tt). make wells prints each term.
* The bipolars' base-emitter capacitance repeats the MOS source junction and stays, so the
* input pins read a little high.
* The kit's pw2dn and ps2nw diode cards carry a series resistance near 1e-11 ohm, which leaves
* ngspice's node currents uncertain by 15 uA, so the bipolars carry the junctions' dc currents
* and these capacitors their charge.
CWN1 INP VDD 17f $ n-pair p-wells, 194 um2 and 81 um: 106 fF less 26 extracted, less 63 in five npn
CWN2 INN VDD 18f $ n-pair p-wells, 194 um2 and 81 um: 106 fF less 25 extracted, less 63 in five npn
CWP1 VSS INP 32f $ p-pair n-wells, 424 um2 and 127 um: 112 fF less 56 extracted, less 24 in two pnp
CWP2 VSS INN 35f $ p-pair n-wells, 424 um2 and 127 um: 112 fF less 53 extracted, less 24 in two pnp
CWB1 BNR VDD 75f $ bottom rail p-well, 404 um2 and 88 um: 190 fF less 52 extracted, less 63 in five npn
CWB2 BNC VDD 42f $ bottom cascode p-well, 191 um2 and 68 um: 100 fF less 33 extracted, less 25 in two npn
CWT1 VSS BPR 25f $ top rail n-well, 912 um2 and 127 um: 158 fF less 109 extracted, less 24 in two pnp
CWT2 VSS IMP 19f $ top cascode n-well, 230 um2 and 79 um: 67 fF less 28 extracted, less 20 in four pnp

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
