servo path's in-band noise, static phase 1, slow setting
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor: 1 kOhm per side, one differential source for input referral
vcm sn 0 {vdd/2}
vin sp sn dc 0 ac 1
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

* static phase 1, vg released, servo running until held below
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
* The chopped amplifier moves the OTA's own noise to 50 kHz, but the servo's
* output noise near DC reaches the output at baseband in both modes, so its
* in-band part is the static difference running minus held.
let vsup = @vdd[dc]
noise v(outp,outn) vin lin 5 1k 5k 1
setplot noise1
let psd_running = inoise_spectrum*inoise_spectrum
set running = $curplot
alter vhold dc=$&vsup
alter vholdb dc=0
noise v(outp,outn) vin lin 5 1k 5k 1
setplot noise3
let psd_held = inoise_spectrum*inoise_spectrum
let servo_psd = {$running}.psd_running - psd_held
let servo_1k_nv = sqrt(servo_psd[0])*1e9
let servo_5k_nv = sqrt(servo_psd[4])*1e9
let held_1k_nv = sqrt(psd_held[0])*1e9
echo "servo_inband_1k_nv = $&servo_1k_nv"
echo "servo_inband_5k_nv = $&servo_5k_nv"
echo "held_1k_nv = $&held_1k_nv"
.endc
.end
