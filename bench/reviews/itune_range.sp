servo corner over the itune current, static phase 1
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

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

* corner with the servo held
alter vhold dc=$&vsup
alter vholdb dc=0
ac dec 40 0.1 1meg
let gdb = db(v(outp)-v(outn))
meas ac mid_held find gdb at=20e3
let rel_held = gdb-mid_held
meas ac f3_held when rel_held=-3 rise=1
set f3_held = $&f3_held
echo "fc_held_hz = $f3_held"

* servo running, one itune current after another
alter vhold dc=0
alter vholdb dc=$&vsup
foreach itune 0.05n 0.1n 0.2n 0.22n 0.5n 1n 2n 5n 11n 28n 40n 50n 100n
  alter iit dc=$itune
  ac dec 40 0.1 1meg
  let gdb = db(v(outp)-v(outn))
  meas ac mid find gdb at=20e3
  let rel = gdb-mid
  meas ac f3 when rel=-3 rise=1
  let fc = f3 - $f3_held
  echo "itune $itune: fc_hz = $&fc, midband_db = $&mid"
end
.endc
.end
