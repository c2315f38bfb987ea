lowba follower, 10 mV input steps across the input range
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* level 0 to 4: 0.1 V, 0.35 V, mid-supply, vdd - 0.35 V, vdd - 0.1 V
.param level=0
.param vstart={level == 0 ? 0.1 : level == 1 ? 0.35 : level == 2 ? vdd/2 : level == 3 ? vdd - 0.35 : vdd - 0.1}

vsup vs 0 {vdd}
iref vdd irefx 100n
ven ven 0 {vdd}
* the edge at 10 us and the 110 us stop are STEP_AT and STEP_STOP in measure.py
vin vinp 0 pwl(0 {vstart} 10u {vstart} 10.1u {vstart + 0.01})
vfb out fb 0

.control
save v(out) v(vinp)
set wr_singlescale
set wr_vecnames
set k = 0
repeat 5
  alterparam level = $k
  reset
  tran 10n 110u 0 20n
  wrdata step_{$k}.txt v(out) v(vinp)
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
