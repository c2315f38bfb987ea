.subckt lowba_stage2 O1 OUT VSRC ENB VDD VSS

* common source
XMS1 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ wide to sink 3 uA with OUT at 50 mV, O1 near 0.5 V
XMS2 OUT VSRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=68 l=4 as=19.72 ad=19.72 ps=136.58 pd=136.58 $ 34 unit widths as one device, 2.6 uA at tt (wide runs 3/4 of the units), holds 8 uW at ff

* miller compensation
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ about 1 pF, 250 kHz unity gain at fs
XRZ CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ about 160 kohm, left-half-plane zero on the output pole at 2.6 uA

* power down
XMPD O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds O1 low so OUT floats

* wire load estimate
CW1 OUT VSS 30f $ wire estimate: the output strap to the pin and the top plate of XCC
CW2 CZ VSS 10f $ wire estimate: the short strap between XCC and XRZ
.ends
