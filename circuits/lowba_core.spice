.include lowba_tails.inc

.subckt lowba_core INP INN O1 SN SP VGN VGP VTN VTP VMN VMNC VMP VMPC IMP BNR BNC BPR VDD VSS

* n pair, lvt, halves in their own p-wells, ABBA
XMN1A FP2 VGN SN INP sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=5 ad=5 ps=21 pd=21 $ weak inversion at 0.15 uA, lvt to hold the source junction near 0.26 V forward at 70 C
XMN2A FP1 VGN SN INN sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=5 ad=5 ps=21 pd=21 $ half of 40 um2 for matching
XMN2B FP1 VGN SN INN sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=5 ad=5 ps=21 pd=21 $ matched half
XMN1B FP2 VGN SN INP sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=5 ad=5 ps=21 pd=21 $ matched half

* p pair, lvt to conduct with its gate at VSS and VCM at 0.05 V
XMP1A FN2 VGP SP INP sky130_fd_pr__pfet_01v8_lvt w=18 l=3 as=9 ad=9 ps=37 pd=37 $ half of 108 um2, lvt mismatch
XMP2A BNR VGP SP INN sky130_fd_pr__pfet_01v8_lvt w=18 l=3 as=9 ad=9 ps=37 pd=37 $ matched half
XMP2B BNR VGP SP INN sky130_fd_pr__pfet_01v8_lvt w=18 l=3 as=9 ad=9 ps=37 pd=37 $ matched half
XMP1B FN2 VGP SP INP sky130_fd_pr__pfet_01v8_lvt w=18 l=3 as=9 ad=9 ps=37 pd=37 $ matched half

* tails
XTAIL SN SP VTN VTP VDD VSS lowba_tails $ tail units, ratio from tools/size_tails.py

* top mirror reference
XMT0 BPR VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit at 0.15 uA, body on its drain
XMTC0 IMP VMPC BPR IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=2 ad=2 ps=9 pd=9 $ reference cascode, body on its drain

* top rails, four units a side
XMT1A FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT1B FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT1C FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT1D FP1 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT2A FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT2B FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT2C FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0
XMT2D FP2 VMP VDD BPR sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=2 ad=2 ps=9 pd=9 $ unit of XMT0

* top cascodes at 0.3 uA, halves ABBA about XMTC0
XMTC1A BNC VMPC FP1 IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=2 ad=2 ps=9 pd=9 $ half of 8/4, the size of XMTC0
XMTC2A O1 VMPC FP2 IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half
XMTC2B O1 VMPC FP2 IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half
XMTC1B BNC VMPC FP1 IMP sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half

* bottom mirror sums both pairs into O1, halves ABBA
XMB1A BNR VMN VSS BNR sky130_fd_pr__nfet_01v8 w=5 l=10 as=2.5 ad=2.5 ps=11 pd=11 $ half of 10/10, 0.75 uA near 0.1 V
XMB2A FN2 VMN VSS BNR sky130_fd_pr__nfet_01v8 w=5 l=10 as=2.5 ad=2.5 ps=11 pd=11 $ matched half
XMB2B FN2 VMN VSS BNR sky130_fd_pr__nfet_01v8 w=5 l=10 as=2.5 ad=2.5 ps=11 pd=11 $ matched half
XMB1B BNR VMN VSS BNR sky130_fd_pr__nfet_01v8 w=5 l=10 as=2.5 ad=2.5 ps=11 pd=11 $ matched half
XMBC1A BNC VMNC BNR BNC sky130_fd_pr__nfet_01v8 w=4 l=4 as=2 ad=2 ps=9 pd=9 $ half of the 8/4 input cascode, body on its drain
XMBC2A O1 VMNC FN2 BNC sky130_fd_pr__nfet_01v8 w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half
XMBC2B O1 VMNC FN2 BNC sky130_fd_pr__nfet_01v8 w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half
XMBC1B BNC VMNC BNR BNC sky130_fd_pr__nfet_01v8 w=4 l=4 as=2 ad=2 ps=9 pd=9 $ matched half
.ends
