net current into vg while chopping
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=20u tchop=30u vpk=40m

* sensor: 80 mVppd at 1 kHz, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm sin(0 {vpk/2} 1k)
vsn sn scm sin(0 {-vpk/2} 1k)
rsp sp inp 1k
rsn sn inn 1k

* test current into both vg nodes, off in the first run
itestp 0 vgp 0
itestn 0 vgn 0

.include $ROOT/bench/reset_body.inc

.save v(vgp) v(vgn) v(outp) v(outn)
.options klu
.tran 50n 1m 0 200n

.control
* drift of vg's common mode over whole 1 kHz periods
run
let vgcm = (v(vgp)+v(vgn))/2
let outcm = (v(outp)+v(outn))/2
meas tran vg_early avg vgcm from=0.2m to=0.4m
meas tran vg_late avg vgcm from=0.8m to=1m
meas tran out_late avg outcm from=0.8m to=1m
let slope = (vg_late-vg_early)/0.6m
let vg_minus_out_mv = (vg_late-out_late)*1e3
set slope_free = $&slope
set vg_minus_out_mv = $&vg_minus_out_mv

* the same with 10 pA more into each side, which gives the capacitance at vg
alter itestp dc=10p
alter itestn dc=10p
tran 50n 1m 0 200n
let vgcm = (v(vgp)+v(vgn))/2
meas tran vg_early_test avg vgcm from=0.2m to=0.4m
meas tran vg_late_test avg vgcm from=0.8m to=1m
let slope_test = (vg_late_test-vg_early_test)/0.6m

* net current per side and its charge per chopper period
let slope = $slope_free
let cvg_pf = 10/(slope_test-slope)
let inet_pa = cvg_pf*slope
let q_period_fc = inet_pa*20e-6*1e3
let drift_uv_per_ms = slope*1e3
echo "vg_minus_out_mv = $vg_minus_out_mv"
echo "drift_uv_per_ms = $&drift_uv_per_ms"
echo "cvg_pf = $&cvg_pf"
echo "inet_pa = $&inet_pa"
echo "q_period_fc = $&q_period_fc"
.endc
.end
