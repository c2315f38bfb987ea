.subckt lowba INP INN OUT EN IREF VDD VSS
xcore INP INN O1 SN SP VGN VGP VTN VTP VMN VMNC VMP VMPC IMP BNR BNC BPR VDD VSS lowba_core
xstage2 O1 OUT VSRC ENB VDD VSS lowba_stage2
xbias IREF EN VGN VGP VTN VTP VMN VMNC VMP VMPC IMP VSRC ENB VDD VSS lowba_bias
xwells INP INN SN SP BNR BNC BPR IMP VDD VSS lowba_wells
.ends
