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
foreach pass 1 2

  * switch to the slow setting on the second pass
  set names = ( g_fast_ns r_fast_mohm dev_fast_pct chord_fast_pct )
  if $pass = 2
    alter iit dc=0
    alter iits dc=$&islow
    set names = ( g_slow_ns r_slow_mohm dev_slow_pct chord_slow_pct )
  end

  * sweep and compare with the conductance at 0 V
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
  let g_ns = 1e9*g0
  let r_mohm = 1e-6/g0
  let dev_pct = 100*max(abs(dmax-1), abs(dmin-1))
  let chord_pct = 100*max(abs(cmax-1), abs(cmin-1))
  echo "$names[1] = $&g_ns"
  echo "$names[2] = $&r_mohm"
  echo "$names[3] = $&dev_pct"
  echo "$names[4] = $&chord_pct"
end
.endc
.end
