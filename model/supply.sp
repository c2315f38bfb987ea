lowba supply and reference ripple into the held first-stage node and output, inputs at balance
.include vo1q.inc

.control
set wr_singlescale
set wr_vecnames
save i(vout) i(vo1c) i(vo1s) i(vsref) v(vdd) v(vs) v(iref)
op
let vlow = v(vs)/2 - 0.02
let vhigh = v(vs)/2 + 0.02
set vlow = "$&vlow"
set vhigh = "$&vhigh"

* The inputs are moved to the first stage's balance, because off balance its offset current
* follows the bias ripple into O1, a path the follower does not have.
dc vinp $vlow $vhigh 2m
meas dc vbalance when i(vo1c)=0
alter vinp dc = $&vbalance

* ripple on the supply, then on the reference source alone
alter @vsup[acmag] = 1
ac dec 10 10 1meg
wrdata supply_ac.txt v(vdd) v(iref) i(vsref) i(vo1c) i(vo1s) i(vout)
alter @vsup[acmag] = 0
alter @iref[acmag] = 1
ac dec 10 10 1meg
wrdata supply_ref.txt v(vdd) v(iref) i(vsref) i(vo1c) i(vo1s) i(vout)
.endc
.end
