input-referred noise at the chopping frequency, static chopper phase
* The sensor's source resistors are noiseless here (noisy=0): the figure is
* the amplifier's own noise. ngspice has no periodic noise analysis, so this
* .noise run with static choppers is an estimate of the chopped amplifier.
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

* static phase, servo running, vg released
vp1 p1s 0 {vdd*(2-phase)}
vp1b p1bs 0 {vdd*(phase-1)}
vp2 p2s 0 {vdd*(phase-1)}
vp2b p2bs 0 {vdd*(2-phase)}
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

.control
* average the noise power over 45 to 55 kHz
noise v(outp,outn) vin lin 11 45k 55k 1
setplot noise1

* device contributions, ranked afterwards by scripts/noise_top.py
set wr_singlescale
set wr_vecnames
wrdata noise_devices.txt all

let psd = inoise_spectrum*inoise_spectrum
let irn_nv = sqrt(mean(psd))*1e9
echo "irn_nv = $&irn_nv"
let irn_50k_nv = inoise_spectrum[5]*1e9
echo "irn_50k_nv = $&irn_50k_nv"
let gain50k = onoise_spectrum[5]/inoise_spectrum[5]
echo "noise_gain_50k = $&gain50k"

.endc
.end
