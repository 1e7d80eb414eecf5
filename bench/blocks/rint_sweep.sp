Rint conductance over its input swing, one side

* Lower the shunt conductance, which is near the slow setting's own.
.option gmin=1e-15

* supply and tuning
vdd vdd 0 {vdd}
iit vdd itune {itune_fast}
iits vdd itune {itune_slow}
.include $ROOT/bench/settings.inc
.include $ROOT/netlist/servo.sp

* input swept about VCM, summing end and ladder middle held at VCM
vcm cm 0 {vdd/2}
vin in cm 0
vsum cm sum 0
xbias itune bp vdd 0 servo_rint_bias
xr in sum cm bp itune vdd 0 servo_rint

.control
let islow = @iits[dc]
alter iits dc=0

* fast setting
dc vin -0.25 0.25 0.005
let vx = v(in)-v(cm)
let ix = -i(vsum)
let gd = deriv(ix)/deriv(vx)
meas dc g0 find gd at=0
let gn = gd/g0
let gc = ix/(vx*g0)
meas dc dmax max gn from=-0.2 to=0.2
meas dc dmin min gn from=-0.2 to=0.2
meas dc cmax1 max gc from=0.02 to=0.2
meas dc cmin1 min gc from=0.02 to=0.2
meas dc cmax2 max gc from=-0.2 to=-0.02
meas dc cmin2 min gc from=-0.2 to=-0.02
let cmax = max(cmax1, cmax2)
let cmin = min(cmin1, cmin2)
let g_fast_ns = 1e9*g0
let r_fast_mohm = 1e-6/g0
let dev_fast_pct = 100*max(abs(dmax-1), abs(dmin-1))
let chord_fast_pct = 100*max(abs(cmax-1), abs(cmin-1))
echo "g_fast_ns = $&g_fast_ns"
echo "r_fast_mohm = $&r_fast_mohm"
echo "dev_fast_pct = $&dev_fast_pct"
echo "chord_fast_pct = $&chord_fast_pct"

* slow setting
alter iit dc=0
alter iits dc=$&islow
dc vin -0.25 0.25 0.005
let vx = v(in)-v(cm)
let ix = -i(vsum)
let gd = deriv(ix)/deriv(vx)
meas dc g0 find gd at=0
let gn = gd/g0
let gc = ix/(vx*g0)
meas dc dmax max gn from=-0.2 to=0.2
meas dc dmin min gn from=-0.2 to=0.2
meas dc cmax1 max gc from=0.02 to=0.2
meas dc cmin1 min gc from=0.02 to=0.2
meas dc cmax2 max gc from=-0.2 to=-0.02
meas dc cmin2 min gc from=-0.2 to=-0.02
let cmax = max(cmax1, cmax2)
let cmin = min(cmin1, cmin2)
let g_slow_ns = 1e9*g0
let r_slow_mohm = 1e-6/g0
let dev_slow_pct = 100*max(abs(dmax-1), abs(dmin-1))
let chord_slow_pct = 100*max(abs(cmax-1), abs(cmin-1))
echo "g_slow_ns = $&g_slow_ns"
echo "r_slow_mohm = $&r_slow_mohm"
echo "dev_slow_pct = $&dev_slow_pct"
echo "chord_slow_pct = $&chord_slow_pct"
.endc
.end
