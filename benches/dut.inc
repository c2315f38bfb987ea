.include tops.inc
xdut inp inn out en iref vdd 0 dut

* supply pin, fed by the deck's vsup at vs
rsup vs vdd 1
csup vdd 0 10n

* reference, a cascoded source with the deck's iref from vdd to irefx
rref vdd irefx 1g
cref vdd irefx 1p
vsref irefx iref 0

* source impedances; the deck drives vinp and ven and closes out to fb
rinp vinp inp 10k
rinn fb inn 10k
ren ven en 10k
