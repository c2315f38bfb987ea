lowba non-inverting gain of 2 at mid-supply, 10 mV input step, feedback resistance swept
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* runs 0 to 7 sweep rf = rg without cf (GAIN2_RESISTANCES in measure.py), run 8 repeats 10 meg with
* cf near one pin's capacitance (553 to 641 fF over the corners)
.param run=0
.param rfeed={run == 0 ? 100k : run == 1 ? 220k : run == 2 ? 470k : run == 3 ? 680k : run == 4 ? 1meg
+ : run == 5 ? 2.2meg : run == 6 ? 4.7meg : 10meg}
.param cfeed={run == 8 ? 600f : 0}

vsup vs 0 {vdd}
iref vdd irefx 100n
ven ven 0 {vdd}
* the edge at 10 us and the 160 us stop are GAIN2_AT and GAIN2_STOP in measure.py
vin vinp 0 pwl(0 {vdd/2} 10u {vdd/2} 10.1u {vdd/2 + 0.01})

* the user's own network, ideal
rf out fb {rfeed}
cf out fb {cfeed}
rg fb mid {rfeed}

.control
save v(out) v(vinp)
set wr_singlescale
set wr_vecnames
set k = 0
repeat 9
  alterparam run = $k
  reset
  tran 10n 160u 0 20n
  let rf = 0*time + @rf[resistance]
  let cf = 0*time + @cf[capacitance]
  wrdata gain2_{$k}.txt v(out) v(vinp) rf cf
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
