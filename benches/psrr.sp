lowba supply rejection, follower at mid-supply
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/dut.inc
.include benches/load.inc

* The load returns to a quiet mid-supply, not to the fixture's bmid, which follows v(vs)/2 and so
* drives half the ripple into the 10 pF. Against the follower's output impedance of a few kohm that
* moved the reading at tt by 1.1 dB at 100 kHz and 4.4 dB at 1 MHz.
vmid mid 0 {vdd/2}

* The reference's 1 pF from VDD is kept. Its ripple current sets the rejection near 100 kHz
* (21.3 dB at tt, 29.0 dB with the reference returned to a quiet node).
vsup vs 0 {vdd} ac 1
iref vdd irefx 100n
ven ven 0 {vdd}
vin vinp 0 {vdd/2}
vfb out fb 0

.control
save v(vs) v(vdd) v(inp) v(out)
set wr_singlescale
set wr_vecnames
op
wrdata psrr_op.txt v(vs) v(vdd) v(inp) v(out)

* ripple read at the vdd pin, after the fixture's 1 ohm and 10 nF
ac dec 20 10 1meg
wrdata psrr.txt v(out) v(vdd)
.endc
.end
