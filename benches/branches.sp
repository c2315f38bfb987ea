lowba supply current by branch, follower at mid-supply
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

* device currents need the schematic's names: signoff sim ... --schematic
.control
op
let total = -i(vsup)
let iref_pin = i(vsref)
let p_tail = abs(@m.xdut.xamp.xcore.xtail.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp7.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xtail.xmp8.msky130_fd_pr__pfet_01v8_lvt[id])
let top_outputs = abs(@m.xdut.xamp.xcore.xmt1a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt1b.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt1c.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt1d.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt2a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt2b.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt2c.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xamp.xcore.xmt2d.msky130_fd_pr__pfet_01v8_lvt[id])
let top_reference = abs(@m.xdut.xamp.xcore.xmt0.msky130_fd_pr__pfet_01v8_lvt[id])
let stage2 = abs(@m.xdut.xamp.xstage2.xms2.msky130_fd_pr__pfet_01v8_lvt[id])
let load = (v(out) - v(mid))/1meg
let bias = total - iref_pin - p_tail - top_outputs - top_reference - stage2
let total_ua = total*1e6
echo total_ua = $&total_ua
let iref_pin_ua = iref_pin*1e6
echo iref_pin_ua = $&iref_pin_ua
let bias_ua = bias*1e6
echo bias_ua = $&bias_ua
let p_tail_ua = p_tail*1e6
echo p_tail_ua = $&p_tail_ua
let top_outputs_ua = top_outputs*1e6
echo top_outputs_ua = $&top_outputs_ua
let top_reference_ua = top_reference*1e6
echo top_reference_ua = $&top_reference_ua
let stage2_ua = stage2*1e6
echo stage2_ua = $&stage2_ua
.endc
.end
