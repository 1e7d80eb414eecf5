Chopper clock logic on transistors
* Run from the project root with signoff sim, which supplies the models and vdd.

.include $ROOT/build/logic/chop_clock.sp

* Supply and mid-supply
* The logic starts from an operating point with reset asserted. A supply ramp with
* the choppers' wells on it stopped the transient at 0.2 to 0.4 us at ss_cold and
* ff_hot (timestep too small).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* Clock and controls through 200 Ohm
* tedge, the edge time of every control, is given with --at.
* The clock is a PWL that repeats from 2.5 us, in the quiet low phase, and each edge
* is five collinear segments. Keep the run short of 1 ms: at 1092.5 and 1252.5 us the
* repeat lands a rounding error past its last point and the source takes another
* source's value for one time point (see bench/pins_chopping.inc).
Vclk clk_src 0 pwl(0 0 2.5u 0 5u 0 {5u+tedge/5} {vdd/5} {5u+2*tedge/5} {2*vdd/5} {5u+3*tedge/5} {3*vdd/5} {5u+4*tedge/5} {4*vdd/5} {5u+tedge} {vdd}
+ 10u {vdd} {10u+tedge/5} {4*vdd/5} {10u+2*tedge/5} {3*vdd/5} {10u+3*tedge/5} {2*vdd/5} {10u+4*tedge/5} {vdd/5} {10u+tedge} 0 12.5u 0) r=2.5u
Rclk clk_src clk 200
Vrst rst_src 0 pwl(0 0 3u 0 {3u+tedge} {vdd})
Rrst rst_src rst_n 200
Ven en_src 0 {vdd}
Ren en_src chop_en 200
Vphase phase_src 0 0
Rphase phase_src phase 200
Vservo servo_src 0 0
Rservo servo_src servo_hold 200

Xdut clk rst_n chop_en phase servo_hold p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
+ rst_vg rst_vg_b hold hold_b vdd vss chop_clock

* Load each side's lines with its own choppers
* Every chopper terminal sits at mid-supply, where the amplifier holds it. The figures
* below are read on the input side, whose choppers are the heavier load.
Xchin half half half half p1_in p1b_in p2_in p2b_in vdd vss chopper wn=12 wp=48 l=0.5 $ CH_in of ccia_core
Xchhp half half half half p1_in p1b_in p2_in p2b_in vdd vss chopper wn=1 wp=4 l=0.5 $ CH_hp
Xchout half half half half p1_out p1b_out p2_out p2b_out vdd vss chopper wn=8 wp=32 l=0.5 $ CH_out
Xchfb half half half half p1_out p1b_out p2_out p2b_out vdd vss chopper wn=2 wp=8 l=0.5 $ CH_fb

* Add the route loads of jujchop.sp and the reset and hold lines
Cwp1in p1_in vss 60f
Cwp1bin p1b_in vss 60f
Cwp2in p2_in vss 60f
Cwp2bin p2b_in vss 60f
Cwp1out p1_out vss 60f
Cwp1bout p1b_out vss 60f
Cwp2out p2_out vss 60f
Cwp2bout p2b_out vss 60f
Crst rst_vg 0 0.1p
Crstb rst_vg_b 0 0.1p
Chold hold 0 0.1p
Cholb hold_b 0 0.1p

* Time the delay chain at a tighter truncation-error tolerance: at the default
* trtol of 7 the dead time at ss_cold read 7.4 to 13.2 ns from one interval to
* the next, and 11.5 to 11.6 ns with trtol=1 (logic with two chains).
.options trtol=1

.control
set num_threads=1
save p1_in p1b_in p2_in p2b_in rst_vg hold half vdd#branch
tran 20n 170u 0 500n

* Read the half-supply level
let mid = v(half)[0]
let edge_lo = 0.2*mid
let edge_hi = 1.8*mid

* Count the register upsets
* Reset is released at 3 us and chopping starts at 45 us. From 50 us on, vg and
* the servo are never reset again, and each of the 12 clock edges from 55 to 165 us
* swaps the phases once.
let last = length(time) - 1
let window = time[1,last] ge 50e-6
let vg_high = v(rst_vg) gt mid
let hold_high = v(hold) gt mid
let p1_high = v(p1_in) gt mid
let p2_high = v(p2_in) gt mid
let both_high = p1_high * p2_high
let vg_steps = (vg_high[1,last] - vg_high[0,last-1]) * window
let hold_steps = (hold_high[1,last] - hold_high[0,last-1]) * window
let p1_steps = (p1_high[1,last] - p1_high[0,last-1]) * window
let p2_steps = (p2_high[1,last] - p2_high[0,last-1]) * window
let both_steps = (both_high[1,last] - both_high[0,last-1]) * window
let restarts = length(vg_steps gt 0.5)*mean(vg_steps gt 0.5) + length(hold_steps gt 0.5)*mean(hold_steps gt 0.5)
let p1_edges = length(abs(p1_steps))*mean(abs(p1_steps))
let p2_edges = length(abs(p2_steps))*mean(abs(p2_steps))
let phase_errors = abs(p1_edges - 12) + abs(p2_edges - 12)
let overlaps = length(both_steps gt 0.5)*mean(both_steps gt 0.5)

* Time every dead interval in the window
* From 55 us, the k-th fall of one phase pairs with the k-th rise of the other. A
* measure that finds no edge keeps its last value, so each one is preset.
let dead_min = 1
let dead_max = 0
let misses = 0
let k = 1
repeat 6
  let t_fall = 1
  let t_rise = 0
  meas tran t_fall when v(p1_in)=$&mid fall=$&k td=50u
  meas tran t_rise when v(p2_in)=$&mid rise=$&k td=50u
  let gap = t_rise - t_fall
  if gap le 0 or gap gt 1e-6
    let misses = misses + 1
  else
    if gap lt dead_min
      let dead_min = gap
    end
    if gap gt dead_max
      let dead_max = gap
    end
  end
  let t_fall = 1
  let t_rise = 0
  meas tran t_fall when v(p2_in)=$&mid fall=$&k td=50u
  meas tran t_rise when v(p1_in)=$&mid rise=$&k td=50u
  let gap = t_rise - t_fall
  if gap le 0 or gap gt 1e-6
    let misses = misses + 1
  else
    if gap lt dead_min
      let dead_min = gap
    end
    if gap gt dead_max
      let dead_max = gap
    end
  end
  let k = k + 1
end
let dead_ns = dead_min*1e9
let dead_max_ns = dead_max*1e9
if misses gt 0
  let dead_ns = 0
end

* Time the complements
meas tran p1_fall_1 when v(p1_in)=$&mid fall=1 td=50u
meas tran p1_rise_1 when v(p1_in)=$&mid rise=1 td=50u
meas tran p2_fall_1 when v(p2_in)=$&mid fall=1 td=50u
meas tran p2_rise_1 when v(p2_in)=$&mid rise=1 td=50u
meas tran p1b_rise_1 when v(p1b_in)=$&mid rise=1 td=50u
meas tran p1b_fall_1 when v(p1b_in)=$&mid fall=1 td=50u
meas tran p2b_rise_1 when v(p2b_in)=$&mid rise=1 td=50u
meas tran p2b_fall_1 when v(p2b_in)=$&mid fall=1 td=50u
let skews = vector(4)
let skews[0] = abs(p1b_rise_1 - p1_fall_1)
let skews[1] = abs(p1b_fall_1 - p1_rise_1)
let skews[2] = abs(p2b_rise_1 - p2_fall_1)
let skews[3] = abs(p2b_fall_1 - p2_rise_1)
let skew_ns = vecmax(skews)*1e9

* Time the p1 edges, 10 to 90 percent
meas tran p1_rise_time trig v(p1_in) val=$&edge_lo rise=1 td=50u targ v(p1_in) val=$&edge_hi rise=1 td=50u
meas tran p1_fall_time trig v(p1_in) val=$&edge_hi fall=1 td=50u targ v(p1_in) val=$&edge_lo fall=1 td=50u
let rise_ns = p1_rise_time*1e9
let fall_ns = p1_fall_time*1e9

* Average the supply current over six chopper periods
meas tran idd_mean avg i(vdd) from=50u to=170u
let idd_ua = -idd_mean*1e6

echo "restarts = $&restarts"
echo "phase_errors = $&phase_errors"
echo "overlaps = $&overlaps"
echo "dead_misses = $&misses"
print dead_ns dead_max_ns skew_ns rise_ns fall_ns idd_ua
.endc
.end
