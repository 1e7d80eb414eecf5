Amplifier operating point with the tuned Rfb, static phase 1
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_fast}

* sensor: 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* static phase 1, servo running, vg released
vhi hi 0 {vdd}
vlo lo 0 0
rp1 hi p1 {rdrive}
rp1b lo p1b {rdrive}
rp2 lo p2 {rdrive}
rp2b hi p2b {rdrive}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.control
op
let vmid = @vdd[dc]/2
let vg_cm = (v(vgp) + v(vgn))/2
let out_cm = (v(outp) + v(outn))/2
let vg_minus_out_mv = (vg_cm - out_cm)*1e3
let out_minus_vcm_mv = (out_cm - vmid)*1e3
let vcm_ref_mv = (v(xdut.vcm) - vmid)*1e3
let vg_diff_mv = (v(vgp) - v(vgn))*1e3
let out_diff_mv = (v(outp) - v(outn))*1e3
let tail_v = v(xdut.xcore.xota.tail)
let tail_headroom = v(vdd) - v(xdut.xcore.xota.tail)
let hp_cm = (v(xdut.hpp) + v(xdut.hpn))/2
echo "vg_cm = $&vg_cm"
echo "out_cm = $&out_cm"
echo "vg_minus_out_mv = $&vg_minus_out_mv"
echo "out_minus_vcm_mv = $&out_minus_vcm_mv"
echo "vcm_ref_mv = $&vcm_ref_mv"
echo "vg_diff_mv = $&vg_diff_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "tail_v = $&tail_v"
echo "tail_headroom = $&tail_headroom"
echo "hp_cm = $&hp_cm"
.endc
.end
