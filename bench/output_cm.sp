output common mode against mid-supply, static phase 1
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor: 1 kOhm per side at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* static phase 1, vg released, servo held as in reset
vhi hi 0 {vdd}
vlo lo 0 0
rp1 hi p1 {rdrive}
rp1b lo p1b {rdrive}
rp2 lo p2 {rdrive}
rp2b hi p2b {rdrive}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
rhold hi hold {rdrive}
rholdb lo hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.control
op
let out_cm_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
let vcm_mv = 1000*(v(xdut.vcm) - v(vdd)/2)
let out_diff_mv = 1000*(v(outp)-v(outn))
echo "out_cm_mv = $&out_cm_mv"
echo "vcm_mv = $&vcm_mv"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
