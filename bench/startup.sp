start-up from a supply ramp, whole circuit with its clock logic
* A second, shorter run lifts the sensor common mode by 0.2 V, the worst case
* for the input pair's tail headroom.
.include $ROOT/netlist/ccia.sp
.include $ROOT/netlist/jujchop.sp
.include $ROOT/bench/settings.inc

* supply ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* 100 kHz clock, reset released at 50 us, chopping, slow servo running
vclk clks 0 pulse(0 {vdd} 1u {tedge} {tedge} {5u-tedge} 10u)
vrst rsts 0 pwl(0 0 50u 0 {50u+tedge} {vdd})
vlo lo 0 0
rclk clks clk {rdrive}
rrst rsts rst_n {rdrive}
ren vdd chop_en {rdrive}
rph lo phsel {rdrive}
rsh lo servo_hold {rdrive}

xdut inp inn outp outn clk rst_n chop_en phsel servo_hold ibias itune vdd 0 jujchop
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.xccia.xota.tail)
.tran 50n 600u 0 200n

.control
let vh = @vref[dc]/2
run
* last time either output leaves mid-supply by 50 mV
let ep = abs(v(outp)-vh)
let en = abs(v(outn)-vh)
meas tran tp when ep=0.05 cross=last
meas tran tn when en=0.05 cross=last
let settle_us = tp*1e6
if tn > tp
  let settle_us = tn*1e6
end
* an output still outside the band at the end has not settled
let last = length(ep)-1
if ep[last] > 0.05 or en[last] > 0.05
  let settle_us = 1e6
end
echo "settle_us = $&settle_us"
meas tran vgp_end avg v(xdut.vgp) from=550u to=600u
meas tran vgn_end avg v(xdut.vgn) from=550u to=600u
meas tran tail_v avg v(xdut.xccia.xota.tail) from=550u to=600u
let vg_cm_v = (vgp_end+vgn_end)/2
echo "vg_cm_v = $&vg_cm_v"
echo "tail_v = $&tail_v"

* sensor common mode 0.2 V higher, a shorter run for the headroom figures
let vcm_high = vh+0.2
alter vcm dc=$&vcm_high
tran 50n 300u 0 200n
let ep = abs(v(outp)-vh)
let en = abs(v(outn)-vh)
meas tran tph when ep=0.05 cross=last
meas tran tnh when en=0.05 cross=last
let settle_cm_us = tph*1e6
if tnh > tph
  let settle_cm_us = tnh*1e6
end
let last = length(ep)-1
if ep[last] > 0.05 or en[last] > 0.05
  let settle_cm_us = 1e6
end
echo "settle_cm_us = $&settle_cm_us"
meas tran vgp_high avg v(xdut.vgp) from=250u to=300u
meas tran vgn_high avg v(xdut.vgn) from=250u to=300u
meas tran tail_cm_v avg v(xdut.xccia.xota.tail) from=250u to=300u
let vg_cm_high_v = (vgp_high+vgn_high)/2
echo "vg_cm_high_v = $&vg_cm_high_v"
echo "tail_cm_v = $&tail_cm_v"
.endc
.end
