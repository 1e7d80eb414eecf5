Tuned Rfb: resistance, leakage and rectification of a chopped swing

* supply and bias, the other bias outputs parked near their loads' levels
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vbo vdd ibo 0.9
vbc vdd ibc 0.9
vbs vdd ibs 0.9

* static copy, both ends driven
va a 0 dc {vdd/2} ac 1
vb b 0 {vdd/2}
vam a ax 0
vbm bx b 0
xstatic ax bx vcm vrfb 0 pseudo_resistor

* chopped drive: +0.3 V then -0.3 V about VCM, 50 kHz, 2 ns edges, 200 Ohm
vmid sqm 0 {vdd/2}
vup squ sqm pulse(0 0.3 0 2n 2n 9.998u 20u)
vdown sqd squ pulse(0 -0.3 10u 2n 2n 9.998u 20u)
rsq sqd sq 200

* floating copy, a on 10 pF to vcm
xfloat af sq vcm vrfb 0 pseudo_resistor
xcf af vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=10 mult=10 mf=10

* held copies, a at VCM and 10 mV above, for the rectified current
vh0 ah0 0 {vdd/2}
vhm0 ah0 ah0x 0
xheld0 ah0x sq vcm vrfb 0 pseudo_resistor
vh1 ah1 0 {vdd/2+0.01}
vhm1 ah1 ah1x 0
xheld1 ah1x sq vcm vrfb 0 pseudo_resistor

.control
let vmid = @vdd[dc]/2
let vplus = vmid + 0.3
let vminus = vmid - 0.3

* leakage into each end at rest, default gmin
op
let leak_a_fa = i(vam)*1e15
let draw_b_na = i(vbm)*1e9
let isink_na = @m.xstatic.xsa.msky130_fd_pr__nfet_01v8[id]*1e9
let vsg_ref = v(vcm) - v(xstatic.ga)
let vcm_offset_mv = (v(vcm) - vmid)*1e3
echo "leak_a_fa = $&leak_a_fa"
echo "draw_b_na = $&draw_b_na"
echo "isink_na = $&isink_na"
echo "vsg_ref = $&vsg_ref"
echo "vcm_offset_mv = $&vcm_offset_mv"

* small-signal resistance at VCM
ac dec 1 1m 1m
let rfb_vcm_gohm = 1/mag(i(vbm))*1e-9
echo "rfb_vcm_gohm = $&rfb_vcm_gohm"

* large-signal, b 0.3 V above and below a at VCM
alter vb dc=$&vplus
op
let rfb_plus_gohm = 0.3/abs(i(vam))*1e-9
echo "rfb_plus_gohm = $&rfb_plus_gohm"
alter vb dc=$&vminus
op
let rfb_minus_gohm = 0.3/abs(i(vam))*1e-9
echo "rfb_minus_gohm = $&rfb_minus_gohm"
alter vb dc=$&vmid

* chopped swing for 200 us
save v(af) i(vhm0) i(vhm1)
tran 20n 200u
meas tran a_start find v(af) at=0
meas tran a_mean avg v(af) from=180u to=200u
let shift_200us_mv = (a_mean - a_start)*1e3
echo "shift_200us_mv = $&shift_200us_mv"

* rectified current and the settled shift it implies
meas tran i_rect0 avg i(vhm0) from=100u to=200u
meas tran i_rect1 avg i(vhm1) from=100u to=200u
let i_rect_fa = -i_rect0*1e15
let g_chop = (i_rect1 - i_rect0)/0.01
let shift_settled_mv = -i_rect0/g_chop*1e3
let rfb_chop_gohm = 1/g_chop*1e-9
echo "i_rect_fa = $&i_rect_fa"
echo "rfb_chop_gohm = $&rfb_chop_gohm"
echo "shift_settled_mv = $&shift_settled_mv"
.endc
.end
