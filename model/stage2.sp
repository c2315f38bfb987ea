lowba second stage, output held at mid-supply
.param vo1q = 0.4

.control
set wr_singlescale
set wr_vecnames
save i(vout) i(vsup) v(vs)
op
let vtop = v(vs)
set vtop = "$&vtop"

* pull-down against the stage input
dc vo1s 0 $vtop 10m
wrdata stage2_o1.txt i(vout)

* pull-up alone, against the output
alter vo1s dc = 0
dc vout 0 $vtop 10m
wrdata stage2_pullup.txt i(vout)
.endc
.end
