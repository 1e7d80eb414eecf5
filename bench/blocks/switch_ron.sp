chopper switch on-resistance over the node voltage, phase 1 static

* supply and static phase 1
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
rp1 hi p1 200
rp1b 0 p1b 200
rp2 0 p2 200
rp2b hi p2b 200

* node under test, 1 mV across every phase-1 gate
vnode nd 0 {vdd/2}
vdin ip nd 1m
vdon in nd 1m

* one instance of each size, outputs held at the node through ammeters
xin ip in oin_p oin_n p1 p1b p2 p2b vdd 0 chopper wn=12 wp=48 l=0.5
vain oin_p nd 0
vbin oin_n nd 0
xout ip in oout_p oout_n p1 p1b p2 p2b vdd 0 chopper wn=8 wp=32 l=0.5
vaout oout_p nd 0
vbout oout_n nd 0
xfb ip in ofb_p ofb_n p1 p1b p2 p2b vdd 0 chopper wn=2 wp=8 l=0.5
vafb ofb_p nd 0
vbfb ofb_n nd 0
xhp ip in ohp_p ohp_n p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
vahp ohp_p nd 0
vbhp ohp_n nd 0

.control
let vsup = @vdd[dc]
let vlo = 0.3
let vhi = vsup - 0.3
dc vnode $&vlo $&vhi 0.005
let ron_in = 1m/abs(i(vain))
let ron_out = 1m/abs(i(vaout))
let ron_fb = 1m/abs(i(vafb))
let ron_hp = 1m/abs(i(vahp))
let ron_in_max_ohm = vecmax(ron_in)
let ron_out_max_ohm = vecmax(ron_out)
let ron_fb_max_ohm = vecmax(ron_fb)
let ron_hp_max_ohm = vecmax(ron_hp)
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_out_max_ohm = $&ron_out_max_ohm"
echo "ron_fb_max_ohm = $&ron_fb_max_ohm"
echo "ron_hp_max_ohm = $&ron_hp_max_ohm"
.endc
.end
