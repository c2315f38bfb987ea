.subckt lowba_stage2ab O1 OUT VABP VABN VDRN ENB ENA VDD VSS

* driver
XMDR DP O1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ density of release 1's XMS1, so O1 keeps its window at 0.4 uA
XMDP1 DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror diode, long for the output resistance at X
XMDP2 X DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ returns the driver current into X; a single device, because X idles 105 mV under VDD at fs
XMDS1 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit of the VDRN line, 0.1 uA
XMDS2 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units, 0.4 uA through the control pair
XMDS3 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ units, not one wide device, so the ratio to XMDRN is a count
XMDS4 Y VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fourth unit

* floating class-AB control
XMPAB Y VABP X X sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=3 as=2.9 ad=2.9 ps=21.2 pd=21.2 $ body on source in its own n-well; 5 um fingers as XMPO, wide so VABP stays 0.1 V up at sf cold
XMNAB X VABN Y Y sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=6 as=2.9 ad=2.17 ps=22.3 pd=16.7 $ body on source in its own p-well; type, length and 2.5 um fingers of XMNO

* output pair
XMPO OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.3 $ 96 uA at 50 mV with its gate at 0.1 V at sf cold; l=0.5 keeps its VSG under 0.52 V at 1.6 uA
XMNO OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 as=2.17 ad=1.45 ps=16.7 pd=11.2 $ lvt: 120 uA at 50 mV at ss cold, and its VGS plus XMPO's VSG leaves the control pair 0.14 V at 1.1 V

* nested miller compensation
XCM1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ outer loop, about 2.3 pF, sets the unity gain with the core's Gm
XRZ1 CZ O1 VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ about 120 kohm, zero of the outer loop: 57 deg at the low end with 10 kohm
XCMY OUT Y sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ inner loop, about 1.35 pF to the pull-down gate alone: fed to the pull-up gate too it left 8 dB of gain margin with 1 Mohm

* power down
XMPD O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds O1 low so the driver is off
XMPDX X ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up gate to VDD when disabled; standard-vt to keep its leakage off X
XMPDY Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down gate to VSS when disabled

* wire and well load estimate
CW1 OUT VSS 40f $ wire estimate: output strap to the pin and the plates of two capacitors
CW2 CZ VSS 10f $ wire estimate: strap between XCM1 and XRZ1
CW3 X VSS 25f $ wire and n-well estimate: XMPAB's well sits on X
CW4 Y VSS 20f $ wire and p-well estimate: XMNAB's isolated well sits on Y
CW5 DP VSS 5f $ wire estimate: mirror gate line
.ends
