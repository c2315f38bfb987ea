.subckt lowba_ab INP INN OUT EN IREF VDD VSS
xcore INP INN O1 SN SP VGN VGP VTN VTP VMN VMNC VMP VMPC IMP BNR BNC BPR VDD VSS lowba_core $ input pairs, tails and summing mirrors (drawn)
xstage2ab O1 OUT VABP VABN VDRN VTP ENB ENA VDD VSS lowba_stage2ab $ class-AB driver, control pair and output pair with nested miller
xbias IREF EN EN VGN VGP VTN VTP VMN VMNC VMP VMPC IMP VSRC ENB ENA VABP VABN VDRN VDD VSS lowba_bias $ gate lines from the 100 nA reference, class-AB lines on with EN
xwells INP INN SN SP BNR BNC BPR IMP VDD VSS lowba_wells $ well junctions and vertical bipolars of the drawn core
.ends
