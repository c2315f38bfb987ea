lowba follower kicked by 1 mV at nine input levels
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
vfb out fb 0

* level source and the kick in series; the kick at 0.5 us, its 10 ns edge and the 8.5 us stop are
* RING_KICK, RING_EDGE and RING_STOP in measure.py
vin vinp kick {vdd/2}
vkick kick 0 pulse(0 1m 0.5u 10n 10n 1 2)

* trapezoidal integration, because gear damps a ringing mode a little every cycle and would hide
* a mode with a small margin
.options method=trap

.control
save v(vs) v(out) v(vinp)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/8
set vlo = "$&vlo"
set vstep = "$&vstep"
set wr_singlescale
set wr_vecnames

* each level starts from its own operating point; the 1.5 ns step limit is under a hundredth of
* the period of a 6.4 MHz mode, and the global loop has settled 6 us after the kick
set k = 0
repeat 9
  let vcm = $vlo + $k*$vstep
  set vcm = "$&vcm"
  alter vin dc = $vcm
  tran 1.5n 8.5u 0 1.5n
  let vcm = 0*time + $vcm
  wrdata ring_{$k}.txt vcm v(vs) v(out) v(vinp)
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
