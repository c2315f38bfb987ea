* extracted netlist excerpt for the wells tests
Xm1 fp1 VGN SN INP sky130_fd_pr__nfet_01v8_lvt w=10 l=2
C0 INP VDD 20f
C1 VDD INP 5e-15
C2 INP VSS 10f
C3 fp1 VSS 3f
