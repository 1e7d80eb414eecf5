output DC with the servo running against sensor DC
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=30u tchop=40u

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_fast}

* sensor with residual DC, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm {vdc/2}
vsn sn scm {-vdc/2}
rsp sp inp 1k
rsn sn inn 1k

* chopping from tchop, servo running
.include $ROOT/bench/chopping.inc
vlo lo 0 0
vhi hi 0 {vdd}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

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

* once per corner, in the positive run: the same transient with no sensor DC
* With no DC to remove, the fast servo settles well inside 2 ms.
let vdc_run = @vsp[dc]
if vdc_run > 0
  alter vsp dc=0
  alter vsn dc=0
  tran 50n 2m 0 200n
  meas tran outp_zero avg v(outp) from=1.9m to=2m
  meas tran outn_zero avg v(outn) from=1.9m to=2m
  meas tran sp_zero avg v(xdut.xservo.sp) from=1.9m to=2m
  meas tran sn_zero avg v(xdut.xservo.sn) from=1.9m to=2m
  let out_dc_zero_mv = (outp_zero-outn_zero)*1e3
  let sum_diff_zero_uv = (sp_zero-sn_zero)*1e6
  echo "out_dc_zero_mv = $&out_dc_zero_mv"
  echo "sum_diff_zero_uv = $&sum_diff_zero_uv"
end
.endc
.end
