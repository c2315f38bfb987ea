lowba capacitive load, loop response at nine input levels over a list of loads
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

* added to the fixture's 10 pF
cadd out mid 0

.control
save v(vs) v(out) v(inp) v(inn)
op
let vlo = 0.05
let vhi = v(vs) - 0.05
let vstep = (vhi - vlo)/8
set vlo = "$&vlo"
set vstep = "$&vstep"
set wr_singlescale
set wr_vecnames

* whole loads, E12 from 10 to 220 pF (CLOAD_LOADS_PF in measure.py)
foreach total 10p 12p 15p 18p 22p 27p 33p 39p 47p 56p 68p 82p 100p 120p 150p 180p 220p
  let added = $total - 10p
  set added = "$&added"
  alter cadd = $added
  set k = 0
  repeat 9
    let vcm = $vlo + $k*$vstep
    set vcm = "$&vcm"
    alter vin dc = $vcm
    ac dec 20 10 100meg
    let vcm = 0*real(frequency) + $vcm
    let load = 0*real(frequency) + $total
    wrdata cload_ac.txt load vcm v(out) v(inp) v(inn)
    set appendwrite
    unset wr_vecnames
    let knext = $k + 1
    set k = "$&knext"
  end
end
.endc
.end
