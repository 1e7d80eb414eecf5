gain after a sensor common-mode step taken under reset
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=20u tchop=30u vpk=5m

* sensor: common mode steps up by vstep at 5 us, under reset, then a 1 kHz tone
vcm scm 0 pwl(0 {vdd/2} 5u {vdd/2} 6u {vdd/2+vstep})
vsp sp scm sin(0 {vpk} 1k)
vsn sn scm sin(0 {-vpk} 1k)
rsp sp inp 1k
rsn sn inn 1k

.include $ROOT/bench/reset_body.inc

.save v(outp) v(outn) v(p1) v(vgp) v(vgn)
.options klu
.tran 50n 1.1m 0 200n

.control
run

* input common mode after release, for the tail's headroom
let vgcm = (v(vgp)+v(vgn))/2
meas tran vg_cm_after avg vgcm from=0.1m to=0.2m
echo "vg_cm_after = $&vg_cm_after"

* outputs and one phase for the sine fit
set wr_singlescale
set wr_vecnames
wrdata reset_out.txt v(outp) v(outn) v(p1)
.endc
.end
