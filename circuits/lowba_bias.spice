.subckt lowba_bias IREF EN ABEN VGN VGP VTN VTP VMN VMNC VMP VMPC IMP VSRC ENB ENA VABP VABN VDRN VDD VSS

* reference input
XRIN IREF VTN VSS sky130_fd_pr__res_high_po w=0.35 l=3.5 $ short link, two ports cannot share a net
XMIN VTN VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ n-tail unit, 0.1 uA
XMIOFF IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeps IREF a sink when disabled

* n unit sinks from VTN
XMN1 VTP VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the VTP diode
XMN2 VSRC VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the VSRC diode
XMN3 IMP VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 of the 0.15 uA IMP sink
XMN4A IMP VTN NH VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.05 uA half unit, two units in series
XMN4B NH VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half of XMN4A, as one narrow device runs 15 to 30% high
XMN5 VMP VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the VMP diode
XMN6 VMPC VTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the VMPC stack

* p unit diodes
XMP1 VTP VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ p-tail unit, 0.1 uA
XMP2 VSRC VSRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stage-2 source unit, 0.1 uA

* p unit sources from VTP
XMP3 VMN VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the VMN diode
XMP4 VMNC VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 of the 0.15 uA VMNC stack
XMP5A VMNC VTP PH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.05 uA half unit, two units in series
XMP5B PH VTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ upper half of XMP5A

* bottom mirror lines
XMD1 VMN VMN VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=20 as=1.25 ad=1.25 ps=9.18 pd=9.18 $ 0.6 of the rail density, rail near 0.1 V forward
XMR1 NB VMN VSS NB sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ rail replica at the 10/10 density, wide enough to track over corners
XMD3 VMNC VMNC NB NB sky130_fd_pr__nfet_01v8 w=11 l=4 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ cascode replica at a third of its density, near 0.13 V forward

* top mirror lines
XMD2 VMP VMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=12 as=0.93 ad=0.93 ps=6.98 pd=6.98 $ rail units near 0.12 V forward
XMR2 PB VMP VDD PB sky130_fd_pr__pfet_01v8_lvt w=4 l=18 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ rail replica at the 4/12 density
XMD4 VMPC VMPC PB PB sky130_fd_pr__pfet_01v8_lvt w=4.9 l=4 as=1.42 ad=1.42 ps=10.38 pd=10.38 $ cascode replica at 1/1.8 of its density, near 0.14 V forward

* enable buffers
XMI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt for 1.1 V cold, long for leakage
XMI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ also drives the stage-2 clamp
XMI2P ENA ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ small and long for leakage
XMI2N ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ drives the pull-up gates only
XMGNP VGN ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ n-pair gates to VDD, long for leakage
XMGNN VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ n-pair gates to VSS when disabled
XMGPP VGP ENA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ p-pair gates to VDD when disabled, long for leakage
XMGPN VGP ENA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ p-pair gates to VSS

* power down
XMOFF1 VTP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard-vt so that its leakage stays out of the mirrors while enabled
XMOFF2 VSRC ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMOFF1
XMOFF3 VMP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMOFF1
XMOFF4 VMPC ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMOFF1
XMOFF5 VMN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sinks the XMP3 leakage when disabled
XMOFF6 VMNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sinks the XMP4 and XMP5A leakage when disabled

* class-AB gate lines, off while ABEN is low (lowba straps it to VSS)
XMABIP ABENB ABEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long for leakage
XMABIN ABENB ABEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter for the p-side switches
XMN7 VABP VTN NS7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA through the VABP stack
XMSW1 NS7 ABEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a few mV in series with the unit
XMPD1 PD1 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ loop XMPO + XMPAB = XMPD1 + XMPD2: type, length and 5 um fingers of XMPO; width sets 1.3 uA at tt
XMPD2 VABP VABP PD1 VABP sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 as=8.7 ad=7.25 ps=63.48 pd=52.9 $ body on its gate in its own n-well, as XMPAB, so the pair's body bias cancels in the loop
XMP6 VABN VTP PS6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA through the VABN stack
XMSW2 PS6 ABENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ standard-vt so that it leaks nothing into lowba's lines
XMND1 ND1 ND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 $ loop XMNO + XMNAB = XMND1 + XMND2 + XRABN: type, length and 2.5 um fingers of XMNO
XRABN NR1 ND1 VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ about 40 mV at 0.1 uA, worth more against the thermal voltage cold than hot: lifts the quiescent current cold and trims it hot
XMND2 VABN VABN NR1 VABN sky130_fd_pr__nfet_01v8_lvt w=57.5 l=2 nf=23 as=8.7 ad=8.7 ps=66.96 pd=66.96 $ body on its gate in its own p-well, as XMNAB
XMP7 VDRN VTP PS7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA for the driver's sink line
XMSW3 PS7 ABENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMSW2
XMDRN VDRN VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit diode, the driver's sinks are units of its size
XMCLAMPP VABP ABEN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 as=1.74 ad=1.16 ps=14 pd=9.16 $ VABP to VDD while disabled, fast: the rising line turns XMPAB and the pull-up off first; standard-vt to keep its leakage off the line
XMCLAMPN VABN ABENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ VABN to VSS while disabled, slow: XMNAB's well sits on VABN, and a fast fall threw X down through it and turned the pull-up on

* wire load estimate
CW1 VTN VSS 10f $ wire estimate: tail gate line to the core, longer than the mirror lines
CW2 VTP VSS 10f $ wire estimate: tail gate line to the core
CW3 VSRC VSS 10f $ wire estimate: source gate line to the second stage
CW4 VMN VSS 5f $ wire estimate: mirror gate line to the core
CW5 VMNC VSS 5f $ wire estimate: cascode gate line to the core
CW6 VMP VSS 5f $ wire estimate: mirror gate line to the core
CW7 VMPC VSS 5f $ wire estimate: cascode gate line to the core
CW8 IMP VSS 5f $ wire estimate: top reference line to the core
CW9 VGN VSS 5f $ wire estimate: n-pair gate line to the core
CW10 VGP VSS 5f $ wire estimate: p-pair gate line to the core
CW11 ENB VSS 5f $ wire estimate: power-down line to the bias switches and the second stage
CW12 VABP VSS 45f $ wire and n-well estimate: class-AB gate line and XMPD2's well, about 190 um2 and 70 um of edge
CW13 VABN VSS 5f $ wire estimate: class-AB gate line
CW15 VABN VDD 120f $ p-well estimate: XMND2's isolated well, about 270 um2 and 130 um of edge to the deep n-well
CW14 VDRN VSS 5f $ wire estimate: driver sink line
.ends
