.subckt lowba INP INN OUT EN IREF VDD VSS
xcore INP INN O1 SN SP VGN VGP VTN VTP VMN VMNC VMP VMPC IMP BNR BNC BPR VDD VSS lowba_core $ input pairs, tails and summing mirrors (drawn)
xstage2 O1 OUT VSRC ENB VDD VSS lowba_stage2 $ class-A second stage with its Miller branch
xbias IREF EN VSS VGN VGP VTN VTP VMN VMNC VMP VMPC IMP VSRC ENB ENA VABP VABN VDRN VDD VSS lowba_bias $ gate lines from the 100 nA reference
xwells INP INN SN SP BNR BNC BPR IMP VDD VSS lowba_wells $ well junctions and vertical bipolars of the drawn core
.ends
