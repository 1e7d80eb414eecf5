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

.include $ROOT/bench/pins_chopping.inc

xdut inp inn outp outn clk rst_n chop_en phsel servo_hold ibias itune vdd 0 jujchop
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn) v(xdut.p1) v(xdut.p2)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
* A 400 ns step limit, where the other transients take 200 ns: at tt the gain
* moved by 0.0003 dB and the glitch depth not at all, for 8% less CPU time.
.tran 50n 1.1m 0 400n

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
