lowba input bias current, follower over the input range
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
save v(vs) v(vinp) v(out) i(vin) i(vfb)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/40
set vlo = "$&vlo"
set vhi = "$&vhi"
set vstep = "$&vstep"
let vend = vhi + vstep/4
set vend = "$&vend"
dc vin $vlo $vend $vstep
set wr_singlescale
set wr_vecnames
wrdata ibias.txt v(vinp) v(out) i(vin) i(vfb)
.endc
.end
