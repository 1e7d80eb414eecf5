servo high-pass corner at both tuning settings, static chopper phase
* With static choppers Rfb lies across Cfb, so the measured corner is the sum
* of the Rfb corner and the servo's. The servo's own corner is the corner
* with the servo running minus the corner with the servo held.
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iitf vdd itune {itune_fast}
iits vdd itune {itune_slow}

* sensor: 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm dc 0 ac 0.5
vsn sn scm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* static phase 1, vg released
vhi hi 0 {vdd}
vlo lo 0 0
rp1 hi p1 {rdrive}
rp1b lo p1b {rdrive}
rp2 lo p2 {rdrive}
rp2b hi p2b {rdrive}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
vhold holds 0 0
vholdb holdbs 0 {vdd}
rhold holds hold {rdrive}
rholdb holdbs hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.control
let vsup = @vdd[dc]
let islow = @iits[dc]
let ifast = @iitf[dc]

* servo running, fast setting
alter iits dc=0
ac dec 40 0.1 1meg
let gdb = db(v(outp)-v(outn))
meas ac mid_fast find gdb at=20e3
let rel_fast = gdb-mid_fast
meas ac f3_fast when rel_fast=-3 rise=1
set f3_fast = $&f3_fast
let gph = 180/pi*cph(v(outp)-v(outn))
meas ac ph_mid_fast find gph at=20e3
let lead = gph-ph_mid_fast
meas ac lead_fast find lead at=$f3_fast
set lead_fast = $&lead_fast

* servo running, slow setting
alter iitf dc=0
alter iits dc=$&islow
ac dec 40 0.1 1meg
let gdb = db(v(outp)-v(outn))
meas ac mid_slow find gdb at=20e3
let rel_slow = gdb-mid_slow
meas ac f3_slow when rel_slow=-3 rise=1
set f3_slow = $&f3_slow
let gph = 180/pi*cph(v(outp)-v(outn))
meas ac ph_mid_slow find gph at=20e3
let lead = gph-ph_mid_slow
meas ac lead_slow find lead at=$f3_slow
set lead_slow = $&lead_slow

* servo held
alter vhold dc=$&vsup
alter vholdb dc=0
ac dec 40 0.1 1meg
let gdb = db(v(outp)-v(outn))
meas ac mid_held find gdb at=20e3
let rel_held = gdb-mid_held
meas ac f3_held when rel_held=-3 rise=1
set f3_held = $&f3_held
let gph = 180/pi*cph(v(outp)-v(outn))
meas ac ph_mid_held find gph at=20e3
let lead = gph-ph_mid_held
meas ac lead_held find lead at=$f3_held
set lead_held = $&lead_held

* sign each corner by the phase lead at it
* A servo of the right sign and Rfb each give a high-pass, whose phase leads
* the midband's by 45 degrees at the corner. A servo of the wrong sign puts a
* pole in the right half plane: the magnitude is alike, but the phase lags.
* A corner whose phase lags is printed negative.
let fc_fast_hz = (2*pos($lead_fast)-1)*($f3_fast - $f3_held)
let fc_slow_hz = (2*pos($lead_slow)-1)*($f3_slow - $f3_held)
echo "fc_fast_hz = $&fc_fast_hz"
echo "fc_slow_hz = $&fc_slow_hz"
echo "fc_held_hz = $f3_held"
echo "lead_fast_deg = $lead_fast"
echo "lead_slow_deg = $lead_slow"
echo "lead_held_deg = $lead_held"
.endc
.end
