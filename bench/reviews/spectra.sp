gain and noise density for the datasheet, static phase 1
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

* static phase 1, servo running, vg released
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
rp1 p1s p1 {rdrive}
rp1b p1bs p1b {rdrive}
rp2 p2s p2 {rdrive}
rp2b p2bs p2b {rdrive}
vlo lo 0 0
vhi hi 0 {vdd}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.csparam itune_ratio={itune_fast/itune_slow}
.control
* gain at both servo settings
let fast = @iit[dc]*itune_ratio
ac dec 20 1 10meg
let gain_slow_db = db(v(outp)-v(outn))
set slow_plot = $curplot
alter iit dc=$&fast
ac dec 20 1 10meg
let gain_fast_db = db(v(outp)-v(outn))
let gain_slow_db = {$slow_plot}.gain_slow_db
set wr_singlescale
set wr_vecnames
wrdata spectra_gain.txt gain_slow_db gain_fast_db

* input-referred noise density, slow setting
alter iit dc=$&fast/itune_ratio
noise v(outp,outn) vin dec 20 100 1meg 1
setplot previous
wrdata spectra_noise.txt inoise_spectrum
* point 54 of 20 a decade from 100 Hz is 50.1 kHz
let irn_50k_nv = inoise_spectrum[54]*1e9
echo "irn_50k_nv = $&irn_50k_nv"
.endc
.end
