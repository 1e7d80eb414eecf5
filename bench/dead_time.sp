Chopper clock dead time at the chopper gates
* Run from the project root with signoff sim, which supplies the models, vdd and the cells.

.include $ROOT/bench/settings.inc

* Supply and mid-supply
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* Drive the pins as the whole circuit is driven
.include $ROOT/bench/pins_chopping.inc

Xdut clk rst_n chop_en phsel servo_hold p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
+ rst_vg rst_vg_b hold hold_b vdd 0 chop_clock

* Load each side's lines with its own choppers
* Every chopper terminal sits at mid-supply, where the amplifier holds it.
Xchin half half half half p1_in p1b_in p2_in p2b_in vdd 0 chopper wn=12 wp=48 l=0.5 $ CH_in of ccia_core
Xchhp half half half half p1_in p1b_in p2_in p2b_in vdd 0 chopper wn=1 wp=4 l=0.5 $ CH_hp
Xchout half half half half p1_out p1b_out p2_out p2b_out vdd 0 chopper wn=8 wp=32 l=0.5 $ CH_out
Xchfb half half half half p1_out p1b_out p2_out p2b_out vdd 0 chopper wn=2 wp=8 l=0.5 $ CH_fb

* Add the route loads of jujchop.sp and the core's own bus
* The bus figures are the largest of each side's four lines in the extracted core.
.param bus_in=76f bus_out=67f
Cwp1in p1_in 0 {60f+bus_in}
Cwp1bin p1b_in 0 {60f+bus_in}
Cwp2in p2_in 0 {60f+bus_in}
Cwp2bin p2b_in 0 {60f+bus_in}
Cwp1out p1_out 0 {60f+bus_out}
Cwp1bout p1b_out 0 {60f+bus_out}
Cwp2out p2_out 0 {60f+bus_out}
Cwp2bout p2b_out 0 {60f+bus_out}
Crst rst_vg 0 0.1p
Crstb rst_vg_b 0 0.1p
Chold hold 0 0.1p
Cholb hold_b 0 0.1p

* Time the delay chain at a tighter truncation-error tolerance
* At the default trtol of 7 this bench read 6.2 ns at ss_cold and 11.6 ns at tt, where
* trtol=1 gives 10.1 and 13.3 ns and trtol=0.3 gives 10.1 and 13.2 ns.
.options trtol=1

.control
save p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
tran 20n 133u 0 500n
let mid = @vdd[dc]/2

* Time every phase swap from the sixth clock edge on
* The clock rises at 1 us and every 10 us after, reset is released at 10 us, and
* chopping starts on the fifth edge after it (51 us). Each side is read 2 us before an
* edge, and the phase that is on then must turn off (p falls, pb rises) before the
* other turns on (p rises, pb falls). Both crossings are taken at mid-supply, where
* neither gate of a transmission gate at mid-supply conducts, and each measure is
* preset because a failed one keeps its last value.
let dead_min = 1
let swaps = 0
let misses = 0
let edge = 61e-6
repeat 8
  let t_quiet = edge - 2e-6
  let t_late = edge + 2e-6
  foreach side in out
    meas tran level find v(p1_$side) at=$&t_quiet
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
    meas tran t_p_off when v({$off}_$side)=$&mid fall=1 td=$&t_quiet
    meas tran t_pb_off when v({$off}b_$side)=$&mid rise=1 td=$&t_quiet
    meas tran t_p_on when v({$on}_$side)=$&mid rise=1 td=$&t_quiet
    meas tran t_pb_on when v({$on}b_$side)=$&mid fall=1 td=$&t_quiet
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
      let swaps = swaps + 1
      if t_on - t_off lt dead_min
        let dead_min = t_on - t_off
      end
    end
  end
  let edge = edge + 10e-6
end

* Print the worst dead time, or no figure if a swap was not found
echo "dead_time_swaps = $&swaps"
echo "dead_time_misses = $&misses"
if misses eq 0
  let dead_time_ns = dead_min*1e9
  echo "dead_time_ns = $&dead_time_ns"
end
.endc
.end
