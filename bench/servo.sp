output DC with the servo running against sensor DC
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=30u tchop=40u

* sensor with residual DC, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm {vdc/2}
vsn sn scm {-vdc/2}
rsp sp inp 1k
rsn sn inn 1k

.include $ROOT/bench/servo_body.inc

.save v(outp) v(outn) v(xdut.hpp) v(xdut.hpn) v(xdut.xservo.sp) v(xdut.xservo.sn)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 50n 4m 0 200n
.control
run
* mean over the last five chopper periods
meas tran outp_avg avg v(outp) from=3.9m to=4m
meas tran outn_avg avg v(outn) from=3.9m to=4m
meas tran hpp_avg avg v(xdut.hpp) from=3.9m to=4m
meas tran hpn_avg avg v(xdut.hpn) from=3.9m to=4m
let out_dc_signed_mv = (outp_avg-outn_avg)*1e3
let out_dc_mv = abs(out_dc_signed_mv)
meas tran sp_avg avg v(xdut.xservo.sp) from=3.9m to=4m
meas tran sn_avg avg v(xdut.xservo.sn) from=3.9m to=4m
let hp_diff_mv = (hpp_avg-hpn_avg)*1e3
let sum_diff_uv = (sp_avg-sn_avg)*1e6
echo "out_dc_mv = $&out_dc_mv"
echo "out_dc_signed_mv = $&out_dc_signed_mv"
echo "hp_diff_mv = $&hp_diff_mv"
echo "sum_diff_uv = $&sum_diff_uv"

* settling waveform for the datasheet plot
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata servo_out.txt vout

.endc
.end
