lowba body bias of every cascode mirror device and the first-stage output window, follower at mid-supply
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
op
* forward body bias, source to body for the pfets and body to source for the nfets
let top_rail_mv = 1e3*(v(vdd) - v(xdut.xamp.bpr))
let top_ref_cascode_mv = 1e3*(v(xdut.xamp.bpr) - v(xdut.xamp.imp))
let top_cascode1_mv = 1e3*(v(xdut.xamp.xcore.fp1) - v(xdut.xamp.imp))
let top_cascode2_mv = 1e3*(v(xdut.xamp.xcore.fp2) - v(xdut.xamp.imp))
let bottom_rail_mv = 1e3*v(xdut.xamp.bnr)
let bottom_cascode1_mv = 1e3*(v(xdut.xamp.bnc) - v(xdut.xamp.bnr))
let bottom_cascode2_mv = 1e3*(v(xdut.xamp.bnc) - v(xdut.xamp.xcore.fn2))
* o1 against its window: bottom cascode source below, top cascode source above
let o1_mv = 1e3*v(xdut.xamp.o1)
let window_floor_mv = 1e3*v(xdut.xamp.xcore.fn2)
let window_ceiling_mv = 1e3*v(xdut.xamp.xcore.fp2)
echo top_rail_mv = $&top_rail_mv
echo top_ref_cascode_mv = $&top_ref_cascode_mv
echo top_cascode1_mv = $&top_cascode1_mv
echo top_cascode2_mv = $&top_cascode2_mv
echo bottom_rail_mv = $&bottom_rail_mv
echo bottom_cascode1_mv = $&bottom_cascode1_mv
echo bottom_cascode2_mv = $&bottom_cascode2_mv
echo o1_mv = $&o1_mv
echo window_floor_mv = $&window_floor_mv
echo window_ceiling_mv = $&window_ceiling_mv
.endc
.end
