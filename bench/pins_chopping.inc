* pin drive of the whole circuit (jujchop) while chopping: clock, reset,
* chop_en high, phase and servo_hold low, each through rdrive
* 100 kHz clock with tclk edges: rises at 1 us and falls at 6 us in each 10 us
* period, each edge as five collinear segments, so every fifth of the ramp is a
* breakpoint. It is written out to 2 ms and then held low, so a bench must stop
* before 2 ms. PULSE and a repeating PWL both find their place in the period
* with floor(), and a time point at a period boundary can land a rounding error
* off. PULSE then leaves out the end of the edge as a breakpoint (a flip-flop
* lost its state that way at 271 and 311 us at tt with 1 ns edges), and the
* repeating PWL matches no segment and keeps the value of the source loaded
* just before it (1.8 V for one point at 1090 us).
.include $ROOT/bench/clock_pwl.inc
* reset released at 10 us; chop_en high, servo_hold low
vrst rsts 0 pwl(0 0 10u 0 {10u+tclk} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
rclk clks clk {rdrive}
rrst rsts rst_n {rdrive}
ren hi chop_en {rdrive}
rph lo phsel {rdrive}
rsh lo servo_hold {rdrive}
