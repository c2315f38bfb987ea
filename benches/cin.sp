lowba input capacitance, both pins driven together at mid-supply
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

vsup vs 0 {vdd}
iref vdd irefx 100n
ven ven 0 {vdd}
vin vsrc 0 {vdd/2} ac 1
vsinp vsrc vinp 0

* loop closed at dc by the inductor, inn driven at ac with inp
lfb out fbl 1e12
cfb fbl acs 1
vacs acs 0 0 ac 1
vsinn fbl fb 0

.control
save v(vs) v(inp) v(inn) v(out) i(vsinp) i(vsinn)
op
set wr_singlescale
set wr_vecnames
wrdata cin_op.txt v(vs) v(inp) v(inn) v(out)

* 1, 10 and 100 kHz agree within 0.05 % at every corner. The figure is read at 10 kHz, where the
* pins' conductance is least against their susceptance (under 0.1 %).
ac dec 1 1k 100k
wrdata cin.txt v(inp) v(inn) i(vsinp) i(vsinn)
.endc
.end
