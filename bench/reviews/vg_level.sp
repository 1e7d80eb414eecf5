gain and noise with a net current into vg, static phase 1
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor: 1 kOhm per side, one differential source
vcm sn 0 {vdd/2}
vin sp sn dc 0 ac 1
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

* net chopping current into both vg nodes, from vg_drift
ivgp 0 vgp {ivg}
ivgn 0 vgn {ivg}

* static phase 1, servo running, vg released
vhi hi 0 {vdd}
vlo lo 0 0
rp1 hi p1 {rdrive}
rp1b lo p1b {rdrive}
rp2 lo p2 {rdrive}
rp2b hi p2b {rdrive}
rrst lo rst_vg {rdrive}
rrstb hi rst_vg_b {rdrive}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.control
* vg's level against the outputs
op
let vg_minus_out_mv = ((v(vgp)+v(vgn))/2 - (v(outp)+v(outn))/2)*1e3
echo "vg_minus_out_mv = $&vg_minus_out_mv"

* gain at 1 kHz
ac dec 20 100 100k
let gdb = db(v(outp)-v(outn))
meas ac gain_db find gdb at=1e3

* noise averaged over 45 to 55 kHz
noise v(outp,outn) vin lin 11 45k 55k 1
setplot noise1
let psd = inoise_spectrum*inoise_spectrum
let irn_nv = sqrt(mean(psd))*1e9
echo "irn_nv = $&irn_nv"
.endc
.end
