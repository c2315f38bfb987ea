lowba follower distortion, 1 kHz sine at one input level
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc
.param vcm = {vdd/2}
.param amplitude = {vdd/2-0.05}

vsup vs 0 {vdd}
iref vdd irefx 100n
ven ven 0 {vdd}
vin vinp 0 sin({vcm} {amplitude} 1k)
vfb out fb 0

.control
save v(out) v(vinp)
tran 0.5u 5m 0 1u
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out) v(vinp)
.endc
.end
