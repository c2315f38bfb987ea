lowba input transconductance against common mode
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

* dc feedback through a level shift: inn = inp = vcm, out at mid-supply
bshift sh out v=v(vinp)-v(mid)
lfb sh fb 1e12
cfb fb acg 1
vacg acg 0 0

.control
save v(vs) v(out) v(inp) v(inn) v(xdut.xamp.sn) v(xdut.xamp.sp)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/24
set vlo = "$&vlo"
set vhi = "$&vhi"
set vstep = "$&vstep"
let vend = vhi + vstep/4
set vend = "$&vend"
set wr_singlescale
set wr_vecnames

* operating points
dc vin $vlo $vend $vstep
wrdata gm_dc.txt v(inp) v(inn) v(xdut.xamp.sn) v(xdut.xamp.sp) v(out)

* gain at 10 kHz, one row a point
set k = 0
repeat 25
  let vcm = $vlo + $k*$vstep
  set vcm = "$&vcm"
  alter vin dc = $vcm
  ac lin 1 10k 10k
  let vcm = $vcm
  wrdata gm_ac.txt vcm v(out) v(inp) v(inn)
  set appendwrite
  unset wr_vecnames
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
