lowba_bias block bench
.include circuits/lowba_bias.spice

* supply, reference and enable fixture
vsup sup 0 {vdd}
rsup sup vdd 1
csup vdd 0 10n
vmvdd vdd vddb 0
iref vdd irefs 100n
rref vdd irefs 1g
cref irefs 0 1p
vmiref irefs iref 0
ven enp 0 pwl(0 {vdd} 100u {vdd} 100.01u 0)
ren enp en 10k

xdut iref en 0 vgn vgp vtn vtp vmn vmnc vmp vmpc imp vsrc enb ena vabp vabn vdrn vddb 0 lowba_bias

* probes, supplied apart from the block
vdp vdp 0 {vdd}
vtnd tnd 0 0.3
xptn tnd vtn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vtpd tpd 0 {vdd-0.3}
xptp tpd vtp vdp vdp sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsrd srd 0 {vdd/2}
xpsr srd vsrc vdp vdp sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vimp imp 0 {vdd-0.3}

* bottom mirror input branch: rail 0.75 uA, of which the cascode carries 0.3 uA
ifold 0 na 0.45u
icas 0 nin 0.3u
xpnr na vmn 0 na sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpnc nin vmnc na nin sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* top mirror reference branch at 0.15 uA
ipref pin 0 0.15u
xppr pa vmp vdp pa sky130_fd_pr__pfet_01v8_lvt w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
xppc pin vmpc pa pin sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gear: trapezoidal integration rings in the nA pin currents
.options method=gear

.control
set num_threads=1
save v(vdd) v(iref) v(en) v(enb) v(vgn) v(vgp) v(vtn) v(vtp) v(vsrc) v(vmn) v(vmnc) v(vmp) v(vmpc) v(na) v(nin) v(pa) v(pin) i(vmvdd) i(vsup) i(vmiref) i(vtnd) i(vtpd) i(vsrd) i(vimp)
tran 0.1u 200u 0 0.5u
linearize

* on the 0.1 us grid, 950 is 95 us (enabled) and 1950 is 195 us (disabled)
let vtn_v = v(vtn)[950]
let vtp_v = v(vtp)[950]
let vsrc_v = v(vsrc)[950]
let vmn_v = v(vmn)[950]
let vmnc_v = v(vmnc)[950]
let vmp_v = v(vmp)[950]
let vmpc_v = v(vmpc)[950]
let vgn_v = v(vgn)[950]
let vgp_v = v(vgp)[950]
let enb_v = v(enb)[950]
echo "vtn_v = $&vtn_v"
echo "vtp_v = $&vtp_v"
echo "vsrc_v = $&vsrc_v"
echo "vmn_v = $&vmn_v"
echo "vmnc_v = $&vmnc_v"
echo "vmp_v = $&vmp_v"
echo "vmpc_v = $&vmpc_v"
echo "vgn_v = $&vgn_v"
echo "vgp_v = $&vgp_v"
echo "enb_v = $&enb_v"

* probe currents at their operating points (target 0.1 uA, IMP 0.15 uA)
let tn_ua = -i(vtnd)[950] * 1e6
let tp_ua = i(vtpd)[950] * 1e6
let src_ua = i(vsrd)[950] * 1e6
let imp_ua = -i(vimp)[950] * 1e6
echo "vtn_unit_ua = $&tn_ua"
echo "vtp_unit_ua = $&tp_ua"
echo "vsrc_unit_ua = $&src_ua"
echo "imp_sink_ua = $&imp_ua"

* mirror probes: forward body bias at their target currents
let mn_fwd = v(na)[950] * 1000
let mnc_fwd = (v(nin)[950] - v(na)[950]) * 1000
let mp_fwd = (v(vdd)[950] - v(pa)[950]) * 1000
let mpc_fwd = (v(pa)[950] - v(pin)[950]) * 1000
echo "vmn_fwd_mv = $&mn_fwd"
echo "vmnc_fwd_mv = $&mnc_fwd"
echo "vmp_fwd_mv = $&mp_fwd"
echo "vmpc_fwd_mv = $&mpc_fwd"

* block supply, IREF and IMP excluded (they enter by their own pins)
let iblk_en = i(vmvdd)[950] * 1e6
let iblk_dis = i(vmvdd)[1950] * 1e9
let isup_en = -i(vsup)[950] * 1e6
let iref_en = i(vmiref)[950] * 1e9
let iref_dis = i(vmiref)[1950] * 1e9
let iref_v_en = v(iref)[950] * 1000
let iref_v_dis = v(iref)[1950] * 1000
let imp_dis = -i(vimp)[1950] * 1e9
echo "idd_en_ua = $&iblk_en"
echo "idd_dis_na = $&iblk_dis"
echo "isupply_en_ua = $&isup_en"
echo "iref_en_na = $&iref_en"
echo "iref_dis_na = $&iref_dis"
echo "iref_en_mv = $&iref_v_en"
echo "iref_dis_mv = $&iref_v_dis"
echo "imp_dis_na = $&imp_dis"

* disabled levels
let d_vtn = v(vtn)[1950] * 1000
let d_vmn = v(vmn)[1950] * 1000
let d_vmnc = v(vmnc)[1950] * 1000
let d_vgn = v(vgn)[1950] * 1000
let d_vtp = (v(vdd)[1950] - v(vtp)[1950]) * 1000
let d_vsrc = (v(vdd)[1950] - v(vsrc)[1950]) * 1000
let d_vmp = (v(vdd)[1950] - v(vmp)[1950]) * 1000
let d_vmpc = (v(vdd)[1950] - v(vmpc)[1950]) * 1000
let d_vgp = (v(vdd)[1950] - v(vgp)[1950]) * 1000
let d_enb = (v(vdd)[1950] - v(enb)[1950]) * 1000
echo "dis_vtn_mv = $&d_vtn"
echo "dis_vmn_mv = $&d_vmn"
echo "dis_vmnc_mv = $&d_vmnc"
echo "dis_vgn_mv = $&d_vgn"
echo "dis_vtp_below_vdd_mv = $&d_vtp"
echo "dis_vsrc_below_vdd_mv = $&d_vsrc"
echo "dis_vmp_below_vdd_mv = $&d_vmp"
echo "dis_vmpc_below_vdd_mv = $&d_vmpc"
echo "dis_vgp_below_vdd_mv = $&d_vgp"
echo "dis_enb_below_vdd_mv = $&d_enb"
.endc
.end
