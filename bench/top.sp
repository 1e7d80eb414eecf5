whole circuit with its clock logic, gain of a 1 kHz input while chopping
.include $ROOT/netlist/ccia.sp
.include $ROOT/netlist/jujchop.sp
.include $ROOT/bench/settings.inc
.param vpk=5m

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor: 1 kHz, 10 mV peak differential, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm sin(0 {vpk} 1k)
vsn sn scm sin(0 {-vpk} 1k)
rsp sp inp 1k
rsn sn inn 1k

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
* reset released at 10 us, chopping, slow servo running
vrst rsts 0 pwl(0 0 10u 0 {10u+tclk} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
rclk clks clk {rdrive}
rrst rsts rst_n {rdrive}
ren hi chop_en {rdrive}
rph lo phsel {rdrive}
rsh lo servo_hold {rdrive}

xdut inp inn outp outn clk rst_n chop_en phsel servo_hold ibias itune vdd 0 jujchop
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn) v(xdut.p1) v(xdut.p2)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 50n 1.1m 0 200n

.control
run

* dead time at the chopper gates, both directions
let vh = @vdd[dc]/2
meas tran tf1 when v(xdut.p1)=vh fall=1 from=1m
meas tran tr2 when v(xdut.p2)=vh rise=1 from=$&tf1
meas tran tf2 when v(xdut.p2)=vh fall=1 from=1m
meas tran tr1 when v(xdut.p1)=vh rise=1 from=$&tf2
let d12 = (tr2-tf1)*1e9
let d21 = (tr1-tf2)*1e9
let dead_ns = d12
if d21 < d12
  let dead_ns = d21
end
echo "dead_ns = $&dead_ns"

* outputs for the gain fit and the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata top_out.txt v(outp) v(outn) v(xdut.p1)
.endc
.end
