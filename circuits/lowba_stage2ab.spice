.subckt lowba_stage2ab O1 OUT VABP VABN VDRN VTP ENB ENA VDD VSS

* driver
XMDR DP O1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ density of release 1's XMS1, so O1 keeps its window at 0.4 uA
XMDU1 SP1 VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=24 as=7.54 ad=6.96 ps=59.54 pd=54.96 $ 24 VTP units, 2.4 uA: limits the driver when the output saturates low; about 5 mV at 0.4 uA (estimated), and XMDR keeps its gm
XMDP1 DP DP SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror diode; 4/2 keeps the DP pole out of the loop, a 4/6 diode cost 50 deg of margin with 10 kohm
XMDU2 SP2 VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=24 as=7.54 ad=6.96 ps=59.54 pd=54.96 $ the same limit on the output side, so the mirror ratio stays one
XMDP2 X DP SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ returns the driver current into X; a single device, because X idles 0.15 V under VDD at fs
XMDS1 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit of the VDRN line, 0.1 uA
XMDS2 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units, 0.4 uA through the control pair
XMDS3 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ units, not one wide device, so the ratio to XMDRN is a count
XMDS4 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fourth unit

* floating class-AB control
XMPAB Y VABP X VABP sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=48 as=36.25 ad=34.8 ps=264.5 pd=253.9 $ body on its gate line: forward-biased by its VSG cold, 0.1 V more room on VABP at sf; l=2 halves its drain-voltage sensitivity
XMNAB X VABN Y VABN sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=48 as=18.12 ad=17.4 ps=139.5 pd=133.9 $ body on its gate line in its own p-well, as XMPAB; 2.5 um fingers of XMNO

* output pair
XMPO OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12 as=10.15 ad=8.7 ps=74.06 pd=63.48 $ l=1: about half the drain-voltage pull of l=0.5 against the stack diodes; 60/1 leaves XMDP2 0.15 V at fs
XMNO OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=8 as=3.625 ad=2.9 ps=27.9 pd=22.32 $ lvt: its VGS plus XMPO's VSG leaves the control pair 0.14 V at 1.1 V cold

* nested miller compensation
XCM1A CZ OUT sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ outer loop, two units of about 1.3 pF: 105 kHz with 10 kohm at fs, and the margin at the range ends
XCM1B CZ OUT sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ second unit, the kit's cell stops at 30 um
XRZ1 CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ about 110 kohm, zero of the outer loop; more cost gain margin with 1 Mohm
XCMY Y OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ inner loop through the pull-down gate, about 0.88 pF, bottom plate on OUT; a smaller one cost gain margin with 1 Mohm cold, a larger one phase margin at the range ends with 10 kohm
XCXY X Y sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ carries the inner loop to the pull-up gate above the control pair's pole; without it 4 dB of gain margin with 10 kohm, 0.5 pF left 10 dB with 1 Mohm

* power down
* O1 floats while disabled: the driver has no supply once VTP is off, and pulling O1 low threw OUT
* 0.1 V down through XCM1A and XCM1B
XMPDX X ENA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pull-up gate to VDD when disabled, fast enough to hold XMPO off while the lines clamp; standard-vt to keep its leakage off X
XMPDY Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down gate to VSS when disabled; weak, so VABN is clamped before Y falls and XMNAB cannot drag X down

* wire and well load estimate
CW1 OUT VSS 40f $ wire estimate: output strap to the pin and the plates of two capacitors
CW2 CZ VSS 10f $ wire estimate: strap between XCM1A, XCM1B and XRZ1
CW3 X VSS 20f $ wire estimate: pull-up gate strap and the plate of XCXY
CW4 Y VSS 20f $ wire estimate: pull-down gate strap
CW5 DP VSS 5f $ wire estimate: mirror gate line
CW6 VABP VSS 170f $ n-well estimate: XMPAB's well in two rows of 24 fingers, about 840 um2 and 155 um of edge
CW7 VABN VDD 250f $ p-well estimate: XMNAB's isolated well in two rows, about 515 um2 and 145 um of edge to the deep n-well
.ends
