.subckt lowba_stage2 O1 OUT VSRC ENB VDD VSS

* common source, wide so it sinks 2 uA at 50 mV from VSS
XMS1 OUT O1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion at 1.5 uA, O1 near 0.4 V
XMS2 OUT VSRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ 15 bias units, 1.5 uA

* miller compensation with a series zero resistor
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.5 pF, 100 kHz unity gain at fs with margin
XRZ CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=65 $ about 60 kohm, zero moved to the left half-plane

* power down
XMPD O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds O1 low so OUT floats

* wire loads (estimate, removed once drawn)
CW1 OUT VSS 30f
CW2 CZ VSS 10f
.ends
