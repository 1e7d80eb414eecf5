servo offset and residual at full correction, servo block alone

* supply, references, servo running at the fast setting
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rref vref vcm 100k
vlo lo 0 0
vhi hi 0 {vdd}
iib ib 0 2u
iit vdd itune {itune_fast}
.include $ROOT/bench/settings.inc
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

* amplifier outputs about VCM, differential input from the search loop
vcmi cmx 0 {vdd/2}
eip xp cmx vd 0 0.5
ein xn cmx vd 0 -0.5
rap xp inp 1k
ran xn inn 1k
cap_p inp 0 5p
can_n inn 0 5p

* servo with the injection chopper's average load
* Chp = 2 pF toggled between hpp and hpn at every 10 us edge draws the
* current of 1/(2 Chp fchop) = 5 MOhm between the two outputs.
xservo inp inn hpp hpn hold hold_b itune vcm ib vdd 0 servo
rchp hpp hpn 5meg

* search loop: vd settles where the servo output equals vtarget
vtarget tg 0 0
bsearch vd 0 v = 1e3*(v(hpp)-v(hpn)-v(tg))

* full-correction sweeps on request; mismatch samples run the offset alone
.param sweep=1
vsweep sweep_on 0 {sweep}

.control
* zero correction: the offset reaching the output undivided
op
let off_mv = 1e3*v(vd)
set off_mv = $&off_mv

let servo_offset_mv = $off_mv
echo "servo_offset_mv = $&servo_offset_mv"
if v(sweep_on) > 0.5

  * full correction, both signs, stepped from zero so each point starts near the last
  dc vtarget 0 0.5 0.125
  let pos_mv = 1e3*v(vd)[4]
  set pos_mv = $&pos_mv
  dc vtarget 0 -0.5 -0.125
  let neg_mv = 1e3*v(vd)[4]

  let res_pos = abs($pos_mv - $off_mv)
  let res_neg = abs(neg_mv - $off_mv)
  let servo_residual_mv = max(res_pos, res_neg)
  let servo_full_pos_mv = $pos_mv
  let servo_full_neg_mv = neg_mv
  let a0_full_db = db(1e3/abs($pos_mv - neg_mv))
  echo "servo_residual_mv = $&servo_residual_mv"
  echo "servo_full_pos_mv = $&servo_full_pos_mv"
  echo "servo_full_neg_mv = $&servo_full_neg_mv"
  echo "a0_full_db = $&a0_full_db"
end
.endc
.end
