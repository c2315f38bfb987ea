lowba vertical bipolars, junction capacitance at the follower's bias
* one device of each kind lowba_wells uses, biased as in the follower at mid-supply (tt, 1.2 V,
* 27 C, from an operating point of the whole amplifier): input 0.6 V, SN 0.79 V, SP 0.46 V,
* BPR 1.07 V, IMP 0.90 V

* n-pair source: collector the deep n-well, base the input's p-well, emitter SN
vcn cn 0 {vdd}
vbn bn 0 0.6 ac 1
ven en 0 0.79
xqn cn bn en 0 sky130_fd_pr__npn_05v5_W1p00L2p00

* p-pair source: collector the substrate, base the input's n-well, emitter SP
vcp cp 0 0
vbp bp 0 0.6 ac 1
vep ep 0 0.46
xqp cp bp ep sky130_fd_pr__pnp_05v5_W3p40L3p40

* top cascode source: base IMP, emitter BPR
vcs cs 0 0
vbs bs 0 0.9 ac 1
ves es 0 1.07
xqs cs bs es sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
save i(vcn) i(ven) i(vcp) i(vep) i(vcs) i(ves)
ac lin 1 10k 10k
set wr_singlescale
set wr_vecnames
wrdata bipolars.txt i(vcn) i(ven) i(vcp) i(vep) i(vcs) i(ves)
let w = 2*pi*real(frequency)
let cbc_npn = 1e15*imag(i(vcn))/w
let cbe_npn = 1e15*imag(i(ven))/w
let cbc_pnp = 1e15*imag(i(vcp))/w
let cbe_pnp = 1e15*imag(i(vep))/w
let cbc_pnp_small = 1e15*imag(i(vcs))/w
let cbe_pnp_small = 1e15*imag(i(ves))/w
print cbc_npn cbe_npn cbc_pnp cbe_pnp cbc_pnp_small cbe_pnp_small
.endc
.end
