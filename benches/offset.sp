lowba offset, follower at mid-supply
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
vin vinp 0 {vdd/2}
vfb out fb 0

.control
save v(out) v(vinp)
tran 1u 200u 0 2u
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(out) v(vinp)
.endc
.end
