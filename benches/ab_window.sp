lowba_stage2ab window, driver and output pair with the bias block, O1 swept
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice

* supply, reference and enable as in the amplifier's fixture
vsup vs 0 {vdd}
rsup vs vdd 1
csup vdd 0 10n
iref vdd irefx 100n
rref vdd irefx 1g
cref vdd irefx 1p
vsref irefx iref 0
ven ven 0 {vdd}
ren ven en 10k
xbias iref en en vgn vgp vtn vtp vmn vmnc vmp vmpc imp vsrc enb ena vabp vabn vdrn vdd 0 lowba_bias

* one stage into 10 kohm to mid-supply, two with their output held 50 mV from a rail
vo1 o1 0 0.5
xload o1 out vabp vabn vdrn vtp enb ena vdd 0 lowba_stage2ab
bmid mid 0 v=v(vs)/2
rload out mid 10k
xsource o1 outhi vabp vabn vdrn vtp enb ena vdd 0 lowba_stage2ab
vhi outhi 0 {vdd-0.05}
xsink o1 outlo vabp vabn vdrn vtp enb ena vdd 0 lowba_stage2ab
vlo outlo 0 0.05

.control
save v(o1) v(out) v(vs) v(xload.x) v(xload.y) v(xsource.x) v(xsink.y) i(vhi) i(vlo)
dc vo1 0.3 0.8 0.0002
let vmid = v(vs)[0]/2
let vtop = v(vs)[0] - 0.05

* quiescent gates where the loaded output sits at mid-supply
meas dc x_q find v(xload.x) when v(out)=vmid
meas dc y_q find v(xload.y) when v(out)=vmid
meas dc o1_q_v find v(o1) when v(out)=vmid
let vsg_q_mv = 1e3*(v(vs)[0] - x_q)
let vgs_q_mv = 1e3*y_q
let o1_q_mv = 1e3*o1_q_v

* range of the loaded output and of the gates
meas dc out_min min v(out)
meas dc out_max max v(out)
let out_low_mv = 1e3*out_min
let out_high_mv = 1e3*(v(vs)[0] - out_max)
meas dc x_min min v(xload.x)
meas dc y_max max v(xload.y)
let x_low_mv = 1e3*x_min
let y_high_mv = 1e3*(v(vs)[0] - y_max)

* drive with 50 mV across each output device, O1 at the ends of the sweep
let isource_ua = 1e6*i(vhi)[0]
let isink_ua = -1e6*i(vlo)[length(i(vlo)) - 1]
let source_gate_mv = 1e3*v(xsource.x)[0]
let sink_gate_mv = 1e3*(v(vs)[0] - v(xsink.y)[length(i(vlo)) - 1])

echo "vsg_q_mv = $&vsg_q_mv"
echo "vgs_q_mv = $&vgs_q_mv"
echo "o1_q_mv = $&o1_q_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
echo "x_low_mv = $&x_low_mv"
echo "y_high_mv = $&y_high_mv"
echo "isource_ua = $&isource_ua"
echo "isink_ua = $&isink_ua"
echo "source_gate_mv = $&source_gate_mv"
echo "sink_gate_mv = $&sink_gate_mv"
.endc
.end
