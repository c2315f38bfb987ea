lowba pin currents and input-pair sources against a differential input, open loop
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/tops.inc

vsup vs 0 {vdd}
ven ven 0 {vdd}
bmid mid 0 v=v(vs)/2
vinp inp 0 0
vinn inn 0 0

* amplifier, supply, reference and load as in the overdrive bench
xdut inp inn out en iref vdd 0 dut
rsup vs vdd 1
csup vdd 0 10n
iref vdd irefx 100n
rref vdd irefx 1g
cref vdd irefx 1p
vsref irefx iref 0
ren ven en 10k
rload out mid 1meg
cload out mid 10p

.control
save v(vs) v(inp) v(inn) i(vinp) i(vinn) v(xdut.xamp.sn) v(xdut.xamp.sp)
op
let vtop = v(vs)
let vstep = v(vs)/40
let vend = v(vs) + vstep/4
set vtop = "$&vtop"
set vstep = "$&vstep"
set vend = "$&vend"
set wr_singlescale
set wr_vecnames

* INP swept, INN held at VSS, then at VDD
dc vinp 0 $vend $vstep
wrdata junctions.txt v(inp) v(inn) i(vinp) i(vinn) v(xdut.xamp.sn) v(xdut.xamp.sp)
set appendwrite
unset wr_vecnames
alter vinn dc = $vtop
dc vinp 0 $vend $vstep
wrdata junctions.txt v(inp) v(inn) i(vinp) i(vinn) v(xdut.xamp.sn) v(xdut.xamp.sp)

* INN swept, INP held at VSS, then at VDD
alter vinn dc = 0
alter vinp dc = 0
dc vinn 0 $vend $vstep
wrdata junctions.txt v(inp) v(inn) i(vinp) i(vinn) v(xdut.xamp.sn) v(xdut.xamp.sp)
alter vinp dc = $vtop
dc vinn 0 $vend $vstep
wrdata junctions.txt v(inp) v(inn) i(vinp) i(vinn) v(xdut.xamp.sn) v(xdut.xamp.sp)
.endc
.end
