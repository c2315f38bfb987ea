lowba first stage with its output held at the second stage's balance point
.include vo1q.inc

.control
set wr_singlescale
set wr_vecnames
save i(vout) i(vsup) i(vo1c) i(vo1s) i(vpz) v(iref) v(vs)
op
wrdata stage1_op.txt v(iref) i(vsup) i(vo1c) i(vout)
let vtop = v(vs)
let vmid = v(vs)/2
let vdpos = vmid + 0.2
let vdneg = vmid - 0.2
set vtop = "$&vtop"
set vmid = "$&vmid"
set vdpos = "$&vdpos"
set vdneg = "$&vdneg"

* output stage around its balance point
dc vout 0 $vtop 10m
wrdata stage2_out.txt i(vout)

* first-stage current against differential input
dc vinp 0 $vtop 5m
wrdata stage1_vd.txt i(vo1c)

* first-stage current against its output, balanced and overdriven
dc vo1c 0 $vtop 10m
wrdata stage1_o1.txt i(vo1c)
alter vinp dc = $vdpos
dc vo1c 0 $vtop 10m
wrdata stage1_o1_pos.txt i(vo1c)
alter vinp dc = $vdneg
dc vo1c 0 $vtop 10m
wrdata stage1_o1_neg.txt i(vo1c)
alter vinp dc = $vmid

* node capacitances, the core's output and the second stage's input
alter @vo1c[acmag] = 1
ac lin 3 1k 1meg
wrdata stage1_ac.txt i(vo1c) i(vpz)
alter @vo1c[acmag] = 0
alter @vo1s[acmag] = 1
ac lin 3 1k 1meg
wrdata stage2_ac.txt i(vo1s) i(vout)

* first-stage transconductance against frequency, from each input
alter @vo1s[acmag] = 0
alter @vinp[acmag] = 1
ac dec 10 1k 100meg
wrdata stage1_gmp.txt i(vo1c)
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac dec 10 1k 100meg
wrdata stage1_gmn.txt i(vo1c)
.endc
.end
