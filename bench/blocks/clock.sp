Chopper clock logic on transistors
* Run from the project root with signoff sim, which supplies the models and vdd.

.include $ROOT/build/logic/chop_clock.sp

* Ramp the supply
* The supply starts from zero, so the operating point is trivial and every latch
* powers up under reset instead of in a state that a failed operating point leaves.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vhalf half 0 {vdd/2}

* Clock and controls through 1 kOhm
Vclk clk_src 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 12u 0 12.002u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 1u {vdd})
Ren en_src chop_en 1k
Vphase phase_src 0 0
Rphase phase_src phase 1k
Vservo servo_src 0 0
Rservo servo_src servo_hold 1k

Xdut clk rst_n chop_en phase servo_hold p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b vdd vss chop_clock

* Chopper gate loads
Cp1 p1 0 0.6p
Cp1b p1b 0 0.6p
Cp2 p2 0 0.6p
Cp2b p2b 0 0.6p
Crst rst_vg 0 0.1p
Crstb rst_vg_b 0 0.1p
Chold hold 0 0.1p
Cholb hold_b 0 0.1p

.control
set num_threads=1
save p1 p1b p2 p2b half vdd#branch

* Tighten the tolerance
* At the default reltol of 1e-3 the kit's flip-flops lost their state at a clock edge
* at ss_cold and ff_hot, a numerical failure that 1e-4 removes.
option reltol=1e-4
tran 20n 120u

* Read the half-supply level
let mid = v(half)[0]
let edge_lo = 0.2*mid
let edge_hi = 1.8*mid

* Time the chopping edges
* Reset is released at 12 us, chopping starts at 55 us with p2 falling, and every
* later clock edge at 65, 75, ... 115 us swaps the phases.
meas tran p1_fall_1 when v(p1)=$&mid fall=1 td=50u
meas tran p2_rise_1 when v(p2)=$&mid rise=1 td=50u
meas tran p2_fall_2 when v(p2)=$&mid fall=2 td=50u
meas tran p1_rise_1 when v(p1)=$&mid rise=1 td=50u
meas tran p1_fall_2 when v(p1)=$&mid fall=2 td=50u
meas tran p2_rise_2 when v(p2)=$&mid rise=2 td=50u
meas tran p2_fall_3 when v(p2)=$&mid fall=3 td=50u
meas tran p1_rise_2 when v(p1)=$&mid rise=2 td=50u

let gaps = vector(4)
let gaps[0] = p2_rise_1 - p1_fall_1
let gaps[1] = p1_rise_1 - p2_fall_2
let gaps[2] = p2_rise_2 - p1_fall_2
let gaps[3] = p1_rise_2 - p2_fall_3
let dead_ns = vecmin(gaps)*1e9

* Time the complements
meas tran p1b_rise_1 when v(p1b)=$&mid rise=1 td=50u
meas tran p1b_fall_1 when v(p1b)=$&mid fall=1 td=50u
meas tran p2b_fall_1 when v(p2b)=$&mid fall=1 td=50u
meas tran p2b_rise_2 when v(p2b)=$&mid rise=2 td=50u
let skews = vector(4)
let skews[0] = abs(p1b_rise_1 - p1_fall_1)
let skews[1] = abs(p1b_fall_1 - p1_rise_1)
let skews[2] = abs(p2b_fall_1 - p2_rise_1)
let skews[3] = abs(p2b_rise_2 - p2_fall_2)
let skew_ns = vecmax(skews)*1e9

* Time the p1 edges, 10 to 90 percent
meas tran p1_rise_time trig v(p1) val=$&edge_lo rise=1 td=50u targ v(p1) val=$&edge_hi rise=1 td=50u
meas tran p1_fall_time trig v(p1) val=$&edge_hi fall=1 td=50u targ v(p1) val=$&edge_lo fall=1 td=50u
let rise_ns = p1_rise_time*1e9
let fall_ns = p1_fall_time*1e9

* Average the supply current over two chopper periods
meas tran idd_mean avg i(vdd) from=60u to=100u
let idd_ua = -idd_mean*1e6

print dead_ns skew_ns rise_ns fall_ns idd_ua
.endc
.end
