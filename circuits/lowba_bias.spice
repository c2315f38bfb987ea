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
XMPD1 PD1 PD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ loop XMPO + XMPAB = XMPD1 + XMPD2, same type and length
XMPD2 VABP VABP PD1 PD1 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ body on source in its own n-well, so VABP clears 0.1 V cold
XMP6 VABN VTP PS6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA through the VABN stack
XMSW2 PS6 ABENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ standard-vt so that it leaks nothing into lowba's lines
XMND1 ND1 ND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ loop XMNO + XMNAB = XMND1 + XMND2, same type and length
XMND2 VABN VABN ND1 ND1 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ body on source in its own p-well
XMP7 VDRN VTP PS7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA for the driver's sink line
XMSW3 PS7 ABENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMSW2
XMDRN VDRN VDRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit diode, the driver's sinks are units of its size
XMCLAMPP VABP ABEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ VABP to VDD while disabled, so XMPAB is off and the line cannot float above VDD; standard-vt to keep its leakage off the line
XMCLAMPN VABN ABENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ VABN to VSS while disabled, or XMNAB pulls X low and the pull-up drives OUT; standard-vt as XMCLAMPP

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
CW12 VABP VSS 5f $ wire estimate: class-AB gate line
CW13 VABN VSS 5f $ wire estimate: class-AB gate line
CW14 VDRN VSS 5f $ wire estimate: driver sink line
.ends
