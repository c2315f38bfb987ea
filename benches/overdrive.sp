lowba input current against a forced differential input, open loop, 0 ohm and 10 kohm sources
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/tops.inc

* side 1 sweeps INP and holds INN, side 0 the reverse. Rail 0 holds the other pin at VSS and
* sweeps up from it, rail 1 holds it at VDD and sweeps down.
.param side=1 rail=0 rsource=10k

vsup vs 0 {vdd}
ven ven 0 {vdd}
bmid mid 0 v=v(vs)/2
vdrive drive 0 0

* pin voltages for a differential input of v(drive) times the supply
bswept swept 0 v={rail}*v(vs) + (1 - 2*{rail})*v(drive)*v(vs)
bheld held 0 v={rail}*v(vs)
bpos pos 0 v={side}*v(swept) + (1 - {side})*v(held)
bneg neg 0 v={side}*v(held) + (1 - {side})*v(swept)

* amplifier on a 0 ohm source
xdut0 inp0 inn0 out0 en0 iref0 vdd0 0 dut
vpos0 pos inp0 0
vneg0 neg inn0 0
rsup0 vs vdd0 1
csup0 vdd0 0 10n
iref0 vdd0 irefx0 100n
rref0 vdd0 irefx0 1g
cref0 vdd0 irefx0 1p
vsref0 irefx0 iref0 0
ren0 ven en0 10k
rload0 out0 mid 1meg
cload0 out0 mid 10p

* amplifier on a 10 kohm source, its held pin on the rail through 1 milliohm
xdut10 inp10 inn10 out10 en10 iref10 vdd10 0 dut
vpos10 pos sp10 0
vneg10 neg sn10 0
rpos10 sp10 inp10 {side*rsource + (1 - side)*1m}
rneg10 sn10 inn10 {(1 - side)*rsource + side*1m}
rsup10 vs vdd10 1
csup10 vdd10 0 10n
iref10 vdd10 irefx10 100n
rref10 vdd10 irefx10 1g
cref10 vdd10 irefx10 1p
vsref10 irefx10 iref10 0
ren10 ven en10 10k
rload10 out10 mid 1meg
cload10 out10 mid 10p

.control
save v(vs) v(drive) i(vpos0) i(vneg0) i(vpos10) i(vneg10)

* four sweeps: INP or INN swept, the other pin held at VSS or at VDD
set k = 0
repeat 4
  let side = floor($k/2)
  let rail = $k - 2*side
  set side = "$&side"
  set rail = "$&rail"
  let knext = $k + 1
  set knext = "$&knext"
  alterparam side = $side
  alterparam rail = $rail
  reset
  dc vdrive 0 1.0025 0.01
  let vd = v(drive)*v(vs)
  let pos0 = abs(i(vpos0))
  let neg0 = abs(i(vneg0))
  let pos10 = abs(i(vpos10))
  let neg10 = abs(i(vneg10))
  let worst0 = (pos0 + neg0 + abs(pos0 - neg0))/2
  let worst10 = (pos10 + neg10 + abs(pos10 - neg10))/2
  set run$k = $curplot
  set k = $knext
end

* worst over the four sweeps
setplot new
let vd = {$run0}.vd
let iin_0ohm = {$run0}.worst0
let iin_10k = {$run0}.worst10
foreach run $run1 $run2 $run3
  let iin_0ohm = (iin_0ohm + {$run}.worst0 + abs(iin_0ohm - {$run}.worst0))/2
  let iin_10k = (iin_10k + {$run}.worst10 + abs(iin_10k - {$run}.worst10))/2
end
setscale vd
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt iin_0ohm iin_10k
.endc
.end
