* the amplifier behind the benches' xdut; each configuration includes one top
.subckt dut INP INN OUT EN IREF VDD VSS
xamp INP INN OUT EN IREF VDD VSS lowba_ab
.ends
