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

.save v(outp) v(outn) v(xdut.p1_in) v(xdut.p1b_in) v(xdut.p2_in) v(xdut.p2b_in)
+ v(xdut.p1_out) v(xdut.p1b_out) v(xdut.p2_out) v(xdut.p2b_out)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
* Damp the trapezoidal rule (xmu=0.4 against 0.5): at ss_cold its ringing flipped the
* vg_reset register 13 ns after the clock edge at 531 us, as the phase drivers switched,
* and the sequence restarted. method=gear also removes it but took 1.6 to 2.7 times as
* long.
.options klu xmu=0.4
* A 400 ns step limit, where the other transients take 200 ns: at tt the gain
* moved by 0.0003 dB and the glitch depth not at all, for 8% less CPU time.
.tran 50n 1.1m 0 400n

.control
run

* signed dead time at the chopper gates, as bench/dead_time.sp reads it: for each of
* eight phase swaps from 1.011 ms and each side, the time from the later of p falling and
* pb rising on the phase that was on to the earlier of p rising and pb falling on the
* other, all at mid-supply. Each side is read 2 us before its clock edge, and each
* measure is preset because a failed one keeps its last value.
* No row reads this figure: at the default tolerances it reads the chain up to 5 ns
* short at ss_cold, so the dead_time row judges the dead_time bench, run at trtol=1.
let mid = @vdd[dc]/2
let dead_min = 1
let misses = 0
let edge = 1011e-6
repeat 8
  let t_quiet = edge - 2e-6
  let t_late = edge + 2e-6
  foreach side in out
    meas tran level find v(xdut.p1_$side) at=$&t_quiet
    if level gt mid
      set off = p1
      set on = p2
    else
      set off = p2
      set on = p1
    end
    let t_p_off = 1
    let t_pb_off = 1
    let t_p_on = 0
    let t_pb_on = 0
    meas tran t_p_off when v(xdut.{$off}_$side)=$&mid fall=1 td=$&t_quiet
    meas tran t_pb_off when v(xdut.{$off}b_$side)=$&mid rise=1 td=$&t_quiet
    meas tran t_p_on when v(xdut.{$on}_$side)=$&mid rise=1 td=$&t_quiet
    meas tran t_pb_on when v(xdut.{$on}b_$side)=$&mid fall=1 td=$&t_quiet
    let t_off = t_p_off
    if t_pb_off gt t_off
      let t_off = t_pb_off
    end
    let t_on = t_p_on
    if t_pb_on lt t_on
      let t_on = t_pb_on
    end
    if t_off gt t_late or t_on gt t_late or t_off lt t_quiet or t_on lt t_quiet
      let misses = misses + 1
    else
      if t_on - t_off lt dead_min
        let dead_min = t_on - t_off
      end
    end
  end
  let edge = edge + 10e-6
end
echo "dead_misses = $&misses"
if misses eq 0
  let dead_ns = dead_min*1e9
  echo "dead_ns = $&dead_ns"
end

* outputs for the gain fit and the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata top_out.txt v(outp) v(outn) v(xdut.p1_in)
.endc
.end
