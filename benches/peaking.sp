lowba follower, closed-loop response at nine input levels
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
vin vinp 0 {vdd/2} ac 1
vfb out fb 0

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

* 40 points a decade read a 3 dB peak within 0.02 dB of its top
set k = 0
repeat 9
  let vcm = $vlo + $k*$vstep
  set vcm = "$&vcm"
  alter vin dc = $vcm
  ac dec 40 0.1 100meg
  let vcm = 0*real(frequency) + $vcm
  wrdata peaking_ac.txt vcm v(out) v(vinp)
  set appendwrite
  unset wr_vecnames
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
