lowba follower, large steps from 0.1 V to vdd - 0.1 V and back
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
* the 10 ns edges at 10 us and 60 us and the 110 us stop are SLEW_EDGES and SLEW_STOP in measure.py
vin vinp 0 pwl(0 0.1 10u 0.1 10.01u {vdd - 0.1} 60u {vdd - 0.1} 60.01u 0.1)
vfb out fb 0

.control
save v(out) v(vinp)
tran 10n 110u 0 20n
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(out) v(vinp)
.endc
.end
