lowba_ab quiescent current of the output pair, follower at mid-supply
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* Everything ramps up from 0 V, so the point read at the end is one that the transient reached.
* An operating point that fails to converge would be replaced by ngspice's transient one unnoticed.
vsup vs 0 pwl(0 0 10u {vdd})
iref vdd irefx pwl(0 0 20u 0 21u 100n)
ven ven 0 pwl(0 0 10u {vdd})
vin vinp 0 pwl(0 0 10u {vdd/2})
vfb out fb 0

.control
save v(vs) i(vsup) v(vdd) v(out) v(vinp) v(xdut.xamp.vabp) v(xdut.xamp.vabn) @m.xdut.xamp.xstage2ab.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xamp.xstage2ab.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.2u 400u 0 1u
let id_mpo = @m.xdut.xamp.xstage2ab.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let id_mno = @m.xdut.xamp.xstage2ab.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt v(vs) i(vsup) v(vdd) v(out) v(vinp) v(xdut.xamp.vabp) v(xdut.xamp.vabn) id_mpo id_mno
.endc
.end
