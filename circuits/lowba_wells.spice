.subckt lowba_wells INP INN SN SP BNR BNC BPR IMP VDD VSS

* well junction capacitance (estimate, 0.38 fF/um2 and 0.37 fF/um of edge)
* the kit's pw2dn and ps2dn diode cards carry a series resistance near 1e-11 ohm,
* which leaves ngspice's node currents uncertain by 15 uA; the bipolars below
* carry the junctions' dc currents, these capacitors their charge
CWN1 INP VDD 64f $ n-pair p-well, 115 um2 and 56 um of edge
CWN2 INN VDD 64f $ matched to CWN1
CWP1 VSS INP 132f $ p-pair n-well, 280 um2 and 70 um of edge
CWP2 VSS INN 132f $ matched to CWP1
CWB1 BNR VDD 147f $ bottom rail p-wells, 300 um2 and 90 um of edge
CWB2 BNC VDD 68f $ bottom cascode p-wells, 120 um2 and 60 um of edge
CWT1 VSS BPR 189f $ top rail n-well, 400 um2 and 100 um of edge
CWT2 VSS IMP 68f $ top cascode n-well, 120 um2 and 60 um of edge

* vertical npn of each n-pair source: n+ source, p-well, deep n-well
XQN1A VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ three 2 um2 emitters match the 5.8 um2 source
XQN1B VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of three
XQN1C VDD INP SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ third of three
XQN2A VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ as XQN1A for the other side
XQN2B VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second of three
XQN2C VDD INN SN VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ third of three

* vertical pnp of each p-pair source: p+ source, n-well, substrate
XQP1 VSS INP SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 11.6 um2 emitter for the 10.4 um2 source
XQP2 VSS INN SP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ matched to XQP1

* bottom mirror: rail and cascode sources in their p-wells
XQB1 VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ rail sources, 2.9 um2 each
XQB2 VDD BNR VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00 $ second rail
XQB3 VDD BNC BNR VSS sky130_fd_pr__npn_05v5_W1p00L1p00 $ input cascode source, 2.3 um2

* top mirror: rail and cascode sources in their n-wells
XQT1 VSS BPR VDD sky130_fd_pr__pnp_05v5_W3p40L3p40 $ nine rail sources, about 10 um2 in all
XQT2 VSS IMP BPR sky130_fd_pr__pnp_05v5_W0p68L0p68 $ reference cascode source
.ends
