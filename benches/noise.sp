lowba input-referred noise, follower at mid-supply
.include circuits/lowba.spice
.include circuits/lowba_ab.spice
.include circuits/lowba_core.spice
.include circuits/lowba_stage2.spice
.include circuits/lowba_stage2ab.spice
.include circuits/lowba_bias.spice
.include circuits/lowba_wells.spice
.include benches/fixture.inc

* ngspice runs no noise analysis under KLU, which ngspice-45 may choose by itself
.option sparse

vsup vs 0 {vdd}
iref vdd irefx 100n
ven ven 0 {vdd}
vin vinp 0 {vdd/2} ac 1
vfb out fb 0

* The figures include the noise of the fixture's two 10 kohm source resistors, 12.9 nV/rtHz each
* at 27 C. Together they make 0.10 to 0.12 % of the noise power at 1 kHz over the corners.

* lone poly resistor, the size of XRZ, to show that the kit's resistors make noise here
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=0.35 l=160
ircheck 0 rcheck 0 ac 1

* circuit temperature for 4kT
btemp temp 0 v=temper

.control
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(vs) v(inp) v(inn) v(out) v(temp)

* resistor against 4kT Re(Z)
ac dec 10 10 1meg
wrdata noise_resistor_ac.txt v(rcheck)
noise v(rcheck) ircheck dec 10 10 1meg
setplot previous
wrdata noise_resistor.txt onoise_spectrum

* spectrum, then the total over 10 Hz to 100 kHz as ngspice integrates it
noise v(out) vin dec 50 10 1meg
setplot previous
wrdata noise.txt inoise_spectrum
noise v(out) vin dec 50 10 100k
wrdata noise_total.txt inoise_total
.endc
.end
