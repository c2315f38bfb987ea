lowba enable edge with the first-stage node and output held
.include vo1q.inc

* Gear integration, because the trapezoidal rule rings in the current through the reference's 1 pF.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save i(vsup) i(vsref) v(iref) v(en) v(vs)
op
let vtop = v(vs)
set vtop = "$&vtop"
alter @ven[pwl] = [ 0 0 10u 0 10.01u $vtop ]
tran 0.1u 100u 0 0.1u
wrdata wake.txt v(en) v(iref) i(vsref) i(vsup)
.endc
.end
