servo clear switch and summing-node leakage, outputs forced to VCM +-0.25 V

* Lower the shunt conductance so that picoampere leakage is resolved.
.option gmin=1e-16 abstol=1e-16

* supply, references, servo running at the fast setting
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rref vref vcm 100k
vhi hi 0 {vdd}
rhold 0 hold 200
rholdb hi hold_b 200
iib ib 0 2u
.include $ROOT/bench/settings.inc
iit vdd itune {itune_fast}

* amplifier outputs at VCM, ammeters on the servo inputs
* The ammeters carry Rint's ladder return current as well as the summing-node
* leakage. The leakage alone shows as the drop from inp to sp across Rint.
vamp vamp 0 {vdd/2}
rap vamp ap 1k
ran vamp an 1k
vmp ap inp 0
vmn an inn 0

* integrator outputs forced through 1 kOhm
vhp fhp 0 {vdd/2+0.25}
vhn fhn 0 {vdd/2-0.25}
rhp fhp hpp 1k
rhn fhn hpn 1k
xservo inp inn hpp hpn hold hold_b itune vcm ib vdd 0 servo

* one T-switch alone, summing side at VCM, output side at VCM + 0.25 V
vts tsum 0 {vdd/2}
vto tout 0 {vdd/2+0.25}
vtm tvcm 0 {vdd/2}
xts tsum tout hold hold_b tvcm vdd 0 servo_tswitch

* a plain transmission gate of the same devices, for comparison
vgs gsum 0 {vdd/2}
vgo gout 0 {vdd/2+0.25}
xgn gsum hold gout 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp gsum hold_b gout vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
op
let input_p_pa = 1e12*i(vmp)
let input_n_pa = 1e12*i(vmn)
let tswitch_sum_pa = 1e12*i(vts)
let tswitch_mid_na = 1e9*i(vtm)
let plain_gate_pa = 1e12*i(vgs)
let sum_offset_mv = 1e3*(v(xservo.sp) - v(inp))
let sum_offset_n_mv = 1e3*(v(xservo.sn) - v(inn))
echo "input_p_pa = $&input_p_pa"
echo "input_n_pa = $&input_n_pa"
echo "tswitch_sum_pa = $&tswitch_sum_pa"
echo "tswitch_mid_na = $&tswitch_mid_na"
echo "plain_gate_pa = $&plain_gate_pa"
echo "sum_offset_mv = $&sum_offset_mv"
echo "sum_offset_n_mv = $&sum_offset_n_mv"
.endc
.end
