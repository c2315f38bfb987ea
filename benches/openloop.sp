lowba open-loop response, follower load, nine input levels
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

* loop closed at dc by the inductor, driven at ac through the capacitor
lfb out fb 1e12
cfb fb acs 1
vacs acs 0 0 ac 1

.control
save v(vs) v(out) v(inp) v(inn) v(xdut.xamp.o1)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/8
set vlo = "$&vlo"
set vhi = "$&vhi"
set vstep = "$&vstep"
let vend = vhi + vstep/4
set vend = "$&vend"
set wr_singlescale
set wr_vecnames

* operating points
dc vin $vlo $vend $vstep
wrdata openloop_dc.txt v(inp) v(inn) v(out) v(xdut.xamp.o1)

* loop gain at each level
set k = 0
repeat 9
  let vcm = $vlo + $k*$vstep
  set vcm = "$&vcm"
  alter vin dc = $vcm
  ac dec 20 0.1 100meg
  let vcm = 0*real(frequency) + $vcm
  wrdata openloop_ac.txt vcm v(out) v(inp) v(inn)
  set appendwrite
  unset wr_vecnames
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
