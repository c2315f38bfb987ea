lowba start-up from the supply ramp and from enable
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* input low (side 0) or high (side 1)
.param side=0

vsup vs 0 pwl(0 0 10u {vdd})
iref vdd irefx pwl(0 0 20u 0 21u 100n)
ven ven 0 pwl(0 0 10u {vdd} 400u {vdd} 400.01u 0 500u 0 500.01u {vdd})
vin vinp 0 {0.25 + side*(vdd-0.5)}
vfb out fb 0

.control
save v(out) v(vinp) v(mid) i(vsup) i(vsref)
set wr_singlescale
set wr_vecnames
tran 0.1u 900u 0 1u
wrdata startup_low.txt v(out) v(vinp) v(mid) i(vsup) i(vsref)
alterparam side=1
reset
tran 0.1u 900u 0 1u
wrdata startup_high.txt v(out) v(vinp) v(mid) i(vsup) i(vsref)
.endc
.end
