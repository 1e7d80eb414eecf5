gain of the amplifier at 1 kHz, static chopper phase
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
ac dec 20 1 10meg

* sign the gain by its in-phase part
* The .ac operating point of a loop whose feedback has the wrong sign is its
* metastable centre, where the magnitude still reads Cin/Cfb; only the sign shows it.
let gdb = (2*pos(real(v(outp)-v(outn)))-1)*db(v(outp)-v(outn))
meas ac gain_db find gdb at=1e3
meas ac gain_10k_db find gdb at=10e3
.endc
.end
