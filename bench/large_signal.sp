gain, distortion and output DC of 80 mVppd at 1 kHz on sensor DC, through the servo handover
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=30u tchop=40u
.param servo_hold=0

* supply and bias, itune handed over from the fast to the slow setting
vdd vdd 0 {vdd}
iib vdd ibias 5u
.include $ROOT/bench/handover.inc

* sensor: residual DC and 80 mVppd at 1 kHz, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm dc {vdc/2} sin({vdc/2} 20m 1k)
vsn sn scm dc {-vdc/2} sin({-vdc/2} -20m 1k)
rsp sp inp 1k
rsn sn inn 1k

* chopping from tchop, servo running unless servo_hold is 1
.include $ROOT/bench/chopping.inc
vhold holds 0 {servo_hold*vdd}
vholdb holdbs 0 {(1-servo_hold)*vdd}
rhold holds hold {rdrive}
rholdb holdbs hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.csparam window_start={measure_start}
.tran 50n {measure_start+2m} 0 200n
.control
run

* window of two periods from measure_start
let t0 = window_start
let t1 = window_start+1m
let t2 = window_start+2m

* output DC and its drift, a line through the two period means
* The slow servo is still removing what the handover left. Across the window
* that drift is a ramp, whose Fourier terms would read as harmonics, so the
* line is subtracted first and printed as drift_mv.
let vd0 = v(outp)-v(outn)
meas tran mean1 avg vd0 from=$&t0 to=$&t1
meas tran mean2 avg vd0 from=$&t1 to=$&t2
let vd = vd0 - (mean1+mean2)/2 - (mean2-mean1)*(time-t1)/1m

* Fourier coefficients of harmonics 1 to 5 over two whole periods
let k = 1
while k <= 5
  let ws = vd*sin(2*pi*1e3*k*time)
  let wc = vd*cos(2*pi*1e3*k*time)
  meas tran ints integ ws from=$&t0 to=$&t2
  meas tran intc integ wc from=$&t0 to=$&t2
  let amp = sqrt(ints^2+intc^2)/1e-3
  if k = 1
    let a1 = amp
  end
  if k = 2
    let a2 = amp
  end
  if k = 3
    let a3 = amp
  end
  if k = 4
    let a4 = amp
  end
  if k = 5
    let a5 = amp
  end
  let k = k + 1
end

let large_signal_gain_db = 20*log10(a1/40m)
let large_signal_thd_db = 20*log10(sqrt(a2^2+a3^2+a4^2+a5^2)/a1)
let hd2_db = 20*log10(a2/a1)
let hd3_db = 20*log10(a3/a1)
let out_dc_mv = 1e3*(mean1+mean2)/2
let drift_mv = 1e3*(mean2-mean1)
echo "large_signal_gain_db = $&large_signal_gain_db"
echo "large_signal_thd_db = $&large_signal_thd_db"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "out_dc_mv = $&out_dc_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
