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

* 100 kHz clock, reset released at 10 us, chopping, slow servo running
vclk clks 0 pulse(0 {vdd} 1u {tedge} {tedge} {5u-tedge} 10u)
vrst rsts 0 pwl(0 0 10u 0 {10u+tedge} {vdd})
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
.tran 50n 1.2m 0 200n

.control
run

* first Fourier coefficients over the last millisecond
let vd = v(outp)-v(outn)
let ws = vd*sin(2*pi*1e3*time)
let wc = vd*cos(2*pi*1e3*time)
meas tran ints integ ws from=0.2m to=1.2m
meas tran intc integ wc from=0.2m to=1.2m
let amp = 2*sqrt(ints^2+intc^2)/1e-3
let gain_db = 20*log10(amp/(2*5m))
echo "gain_db = $&gain_db"
meas tran out_cm_avg avg v(outp) from=0.2m to=1.2m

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

* outputs for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata top_out.txt v(outp) v(outn)
.endc
.end
