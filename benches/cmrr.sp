lowba common-mode rejection, output held at mid-supply by a servo on INN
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

* INN follows the common mode plus the output's departure from the fixture's mid node, where the
* load returns, so the loop holds OUT at mid-supply and leaves the offset across the pins. A
* follower would add Vout/A, and A falls to about 49 dB at the ends of the range with OUT there.
bservo fb 0 v=v(vinp) + v(out) - v(mid)

.control
save v(vs) v(mid) v(out) v(inp) v(inn)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/40
let lstep = (vhi - vlo)/8
let vend = vhi + vstep/4
set vlo = "$&vlo"
set vstep = "$&vstep"
set lstep = "$&lstep"
set vend = "$&vend"
set wr_singlescale
set wr_vecnames

* offset against common mode, 41 points (CMRR_POINTS in measure.py)
dc vin $vlo $vend $vstep
wrdata cmrr_dc.txt v(inp) v(inn) v(out) v(mid)

* 1 kHz at the nine levels of openloop. The servo's loop gain A at 1 kHz is 49 to 54 dB at every
* corner and level, so the pins carry Acm/(1 + A) in place of Acm/A, within 0.03 dB.
set k = 0
repeat 9
  let vcm = $vlo + $k*$lstep
  set vcm = "$&vcm"
  alter vin dc = $vcm
  ac lin 1 1k 1k
  let vcm = 0*real(frequency) + $vcm
  wrdata cmrr_ac.txt vcm v(inp) v(inn)
  set appendwrite
  unset wr_vecnames
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
