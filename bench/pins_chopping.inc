* pin drive of the whole circuit (jujchop) while chopping: clock, reset,
* chop_en high, phase and servo_hold low, each through rdrive
* 100 kHz clock with tclk edges: rises at 1 us and falls at 6 us in each 10 us
* period. It is a repeating PWL and not a PULSE source: PULSE finds its place
* in the period with floor(), so a time point that lands a rounding error before
* an edge counts as the end of the previous period, the end of the edge is not
* set as a breakpoint, and the first step crosses the whole edge (a flip-flop
* lost its state that way at 271 and 311 us at tt with 1 ns edges). This PWL
* repeats from 10 us, in the quiet low phase, and each edge is five collinear
* segments, so every fifth of the ramp is a breakpoint.
vclk clks 0 pwl(0 0 1u 0 {1u+tclk/5} {vdd/5} {1u+2*tclk/5} {2*vdd/5} {1u+3*tclk/5} {3*vdd/5} {1u+4*tclk/5} {4*vdd/5} {1u+tclk} {vdd}
+ 6u {vdd} {6u+tclk/5} {4*vdd/5} {6u+2*tclk/5} {3*vdd/5} {6u+3*tclk/5} {2*vdd/5} {6u+4*tclk/5} {vdd/5} {6u+tclk} 0 10u 0) r=0
* reset released at 10 us; chop_en high, servo_hold low
vrst rsts 0 pwl(0 0 10u 0 {10u+tclk} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
rclk clks clk {rdrive}
rrst rsts rst_n {rdrive}
ren hi chop_en {rdrive}
rph lo phsel {rdrive}
rsh lo servo_hold {rdrive}
