start-up from a supply ramp, chopping with the block phase drive
* A second, shorter run lifts the sensor common mode by 0.2 V, the worst case
* for the input pair's tail headroom.
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=70u tchop=80u

* supply ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* reset released at 50 us as the logic does it: vg two periods later, chopping one after
.include $ROOT/bench/chopping.inc
vhold holds vdd pwl(0 0 {tchop} 0 {tchop+tedge} {-vdd})
vholdb holdbs 0 pwl(0 0 {tchop} 0 {tchop+tedge} {vdd})
rhold holds hold {rdrive}
rholdb holdbs hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn) v(vgp) v(vgn) v(xdut.xcore.xota_tail)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 50n 600u 0 200n

.control
let vh = @vref[dc]/2
let vcm_high = vh+0.2
foreach case 1 2

  * run at VDD/2, then 0.3 ms with the sensor 0.2 V higher
  if $case = 1
    run
    let tend = 600u
    set names = ( settle_us vg_cm_v tail_v )
  else
    alter vcm dc=$&vcm_high
    tran 50n 300u 0 200n
    let tend = 300u
    set names = ( settle_cm_us vg_cm_high_v tail_cm_v )
  end

  * last time either output leaves mid-supply by 50 mV
  let ep = abs(v(outp)-vh)
  let en = abs(v(outn)-vh)
  meas tran tp when ep=0.05 cross=last
  meas tran tn when en=0.05 cross=last
  let settle = tp*1e6
  if tn > tp
    let settle = tn*1e6
  end

  * an output still outside the band at the end has not settled
  let last = length(ep)-1
  if ep[last] > 0.05 or en[last] > 0.05
    let settle = 1e6
  end

  * vg common mode and tail over the last 50 us
  let tfrom = tend-50u
  meas tran vgp_end avg v(vgp) from=$&tfrom to=$&tend
  meas tran vgn_end avg v(vgn) from=$&tfrom to=$&tend
  meas tran tail_end avg v(xdut.xcore.xota_tail) from=$&tfrom to=$&tend
  let vg_cm = (vgp_end+vgn_end)/2
  echo "$names[1] = $&settle"
  echo "$names[2] = $&vg_cm"
  echo "$names[3] = $&tail_end"
end
.endc
.end
