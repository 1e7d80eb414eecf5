gain of the drawn core at 1 kHz, closed with Cin and Cfb, static chopper phase
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/pseudo_resistor.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
xbias ibias vcm ib_ota ib_cmfb ib_servo vrfb vdd 0 bias
vsv ib_servo vdd 0

* sensor: 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm dc 0 ac 0.5
vsn sn scm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

* static phase
vp1 p1s 0 {vdd*(2-phase)}
vp1b p1bs 0 {vdd*(phase-1)}
vp2 p2s 0 {vdd*(phase-1)}
vp2b p2bs 0 {vdd*(2-phase)}
rp1 p1s p1 {rdrive}
rp1b p1bs p1b {rdrive}
rp2 p2s p2 {rdrive}
rp2b p2bs p2b {rdrive}

* input and feedback capacitors, Rfb as in the amplifier
xcinp vgp ap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=10 mf=10 m=10
xcinn vgn an sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=10 mf=10 m=10
xcfbp vgp fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xcfbn vgn fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xrfbp vgp fbp vcm vrfb 0 pseudo_resistor
xrfbn vgn fbn vcm vrfb 0 pseudo_resistor

* servo outputs held at rest
vhp hpp vcm 0
vhn hpn vcm 0

xdut inp inn ap an vgp vgn outp outn fbp fbn hpp hpn cp cn cmc cmc vcm ib_ota ib_cmfb
+ p1 p1b p2 p2b p1 p1b p2 p2b vdd 0 ccia_core
cloadp outp 0 5p
cloadn outn 0 5p

.control
ac dec 20 10 1meg

* sign the gain by its in-phase part
* With CH_fb wired straight the .ac operating point is the loop's metastable
* centre, where the magnitude still reads Cin/Cfb; only the sign shows it.
let gdb = (2*pos(real(v(outp)-v(outn)))-1)*db(v(outp)-v(outn))
meas ac gain_db find gdb at=1e3
.endc
.end
