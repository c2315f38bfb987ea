* the amplifier with O1 split into the core's output (o1c) and the second stage's input (o1s)
xdut inp inn o1c o1s out en iref vdd 0 lowba_split

* supply and reference, as in the benches' fixture
vsup vs 0 {vdd}
rsup vs vdd 1
csup vdd 0 10n
iref vdd irefx 100n
rref vdd irefx 1g
cref vdd irefx 1p
vsref irefx iref 0
ven en 0 {vdd}

* held nodes
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vo1c o1c 0 {vo1q}
vo1s o1s 0 {vo1q}
vout out 0 {vdd/2}

* miller branch of lowba_stage2, copied from the netlist, driven on its own
xbranch pz 0 0 lowba_miller
vpz pz 0 0 ac 1
