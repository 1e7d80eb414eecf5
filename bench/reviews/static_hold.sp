servo hold in a static phase with a forced offset
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_fast}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* static phase 1, vg released, servo held as with chop_en low
vhi hi 0 {vdd}
vlo lo 0 0
rp1 hi p1 {rdrive}
rp1b lo p1b {rdrive}
rp2 lo p2 {rdrive}
rp2b hi p2b {rdrive}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
vhold holds 0 {vdd}
vholdb holdbs 0 0
rhold holds hold {rdrive}
rholdb holdbs hold_b {rdrive}

* forced offset of 5 mV at the OTA's positive gate
vos gpo vgp 5m
xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn gpo vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn) v(xdut.hpp) v(xdut.hpn) v(xdut.xservo.op) v(xdut.xservo.on)
.options klu
.tran 100n 1m 0 1u

.control
run

* held: hp must stay at zero however far the output sits from it
let hp = v(xdut.hpp)-v(xdut.hpn)
let hp_abs = abs(hp)
let hp_held_max = vecmax(hp_abs)
let vout = v(outp)-v(outn)
let vint = v(xdut.xservo.op)-v(xdut.xservo.on)
meas tran out_held avg vout from=0.9m to=1m
meas tran int_held avg vint from=0.9m to=1m
let hp_held_max_mv = hp_held_max*1e3
let out_held_mv = out_held*1e3
let int_held_mv = int_held*1e3
echo "hp_held_max_mv = $&hp_held_max_mv"
echo "out_held_mv = $&out_held_mv"
echo "int_held_mv = $&int_held_mv"

* running: the same offset drives hp away, which shows the bench can see it
alter vhold dc=0
let vsup = @vhi[dc]
alter vholdb dc=$&vsup
tran 100n 1m 0 1u
let hp = v(xdut.hpp)-v(xdut.hpn)
meas tran hp_running avg hp from=0.9m to=1m
let hp_running_mv = hp_running*1e3
echo "hp_running_mv = $&hp_running_mv"
.endc
.end
