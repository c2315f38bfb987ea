lowba supply current with the output saturated, open loop
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* output driven low (side 0) or high (side 1)
.param side=0

vsup vs 0 pwl(0 0 10u {vdd})
iref vdd irefx pwl(0 0 20u 0 21u 100n)
ven ven 0 pwl(0 0 10u {vdd})
vin vinp 0 {0.3 + side*0.3}
vneg fb 0 {0.6 - side*0.3}

.control
save v(out) v(mid) i(vsup) @rload[i]
set wr_singlescale
set wr_vecnames
tran 0.1u 200u 0 1u
wrdata saturation_low.txt v(out) v(mid) i(vsup) @rload[i]
alterparam side=1
reset
tran 0.1u 200u 0 1u
wrdata saturation_high.txt v(out) v(mid) i(vsup) @rload[i]
.endc
.end
