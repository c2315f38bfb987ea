.subckt lowba_stage2 O1 OUT VSRC ENB VDD VSS

* common source
XMS1 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ wide to sink 2 uA with OUT at 50 mV, O1 near 0.4 V
XMS2 OUT VSRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 20 bias units, 2 uA

* miller compensation
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF, 100 kHz unity gain at fs
XRZ CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=65 $ about 60 kohm, left-half-plane zero

* power down
XMPD O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds O1 low so OUT floats

* wire load estimate
CW1 OUT VSS 30f
CW2 CZ VSS 10f
.ends
