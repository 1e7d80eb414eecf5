servo time constant from the transient, small sensor DC
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=30u tchop=40u

* sensor with a small DC step, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm {vdc/2}
vsn sn scm {-vdc/2}
rsp sp inp 1k
rsn sn inn 1k

.include $ROOT/bench/servo_body.inc

.save v(outp) v(outn)
.options klu
.tran 50n 2.5m 0 200n

.control
run

* mean output over whole chopper periods at three times and at the end
let vout = v(outp)-v(outn)
meas tran y1 avg vout from=0.2m to=0.24m
meas tran y2 avg vout from=0.5m to=0.54m
meas tran y3 avg vout from=0.8m to=0.84m
meas tran yend avg vout from=2.4m to=2.5m

* fit one exponential through the first pair and check it on the second
let tau_12_us = 0.3e3/ln((y1-yend)/(y2-yend))
let tau_23_us = 0.3e3/ln((y2-yend)/(y3-yend))
let fc_tran_hz = 1e6/(2*pi*tau_12_us)
let fc_tran_late_hz = 1e6/(2*pi*tau_23_us)
let y1_mv = y1*1e3
let yend_mv = yend*1e3
echo "y1_mv = $&y1_mv"
echo "yend_mv = $&yend_mv"
echo "tau_us = $&tau_12_us"
echo "fc_tran_hz = $&fc_tran_hz"
echo "fc_tran_late_hz = $&fc_tran_late_hz"
.endc
.end
