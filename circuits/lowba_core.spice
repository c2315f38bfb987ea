.include lowba_tails.inc

.subckt lowba_core INP INN O1 SN SP VGN VGP VTN VTP VMN VMNC VMP VMPC IMP BNR BNC BPR VDD VSS

* n pair, each body its own p-well in the deep n-well
XMN1 FP2 VGN SN INP sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ w/l 10 keeps 0.3 uA deep in weak inversion, 40 um2 for matching
XMN2 FP1 VGN SN INN sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matched to XMN1

* p pair, lvt so it conducts with its gate at VSS and VCM at 0.05 V
XMP1 FN2 VGP SP INP sky130_fd_pr__pfet_01v8_lvt w=36 l=3 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ 108 um2 against 10.9 mV.um lvt mismatch
XMP2 BNR VGP SP INN sky130_fd_pr__pfet_01v8_lvt w=36 l=3 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ matched to XMP1

* tails, unit counts from tools/size_tails.py
XTAIL SN SP VTN VTP VDD VSS lowba_tails

* top body-driven cascode mirror, reference branch
XMT0 BPR VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit at 0.15 uA, body on its own drain
XMTC0 IMP VMPC BPR IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference cascode, body on its own drain

* top rails, four units a side for 0.6 uA and averaged mismatch
XMT1A FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT1B FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT1C FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT1D FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT2A FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT2B FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT2C FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0
XMT2D FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit of XMT0

* top cascodes carry 0.3 uA, twice the reference density width
XMTC1 BNC VMPC FP1 IMP sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same density as XMTC0 at 0.3 uA
XMTC2 O1 VMPC FP2 IMP sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to XMTC1

* bottom body-driven cascode mirror sums both pairs into O1
XMB1 BNR VMN VSS BNR sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.75 uA at about 0.1 V, 100 um2 for matching
XMB2 FN2 VMN VSS BNR sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matched to XMB1
XMBC1 BNC VMNC BNR BNC sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input cascode, body on its own drain
XMBC2 O1 VMNC FN2 BNC sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to XMBC1

* wire loads (estimate, removed once drawn)
CW1 FP1 VSS 20f
CW2 FP2 VSS 20f
CW3 FN2 VSS 20f
CW4 BNR VSS 20f
CW5 BNC VSS 20f
CW6 O1 VSS 20f
CW7 SN VSS 15f
CW8 SP VSS 15f
CW9 BPR VSS 10f
CW10 IMP VSS 10f
CW11 INP VSS 15f
CW12 INN VSS 15f
.ends
