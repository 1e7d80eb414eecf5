phase margin of the main and common-mode loops, static chopper phase
* Loop gain by double injection (voltage and current) at the loop-break ports
* of ccia: T = (Tv Ti - 1) / (Tv + Ti + 2). The differential loop is opened
* between the input network (vgp, vgn) and the OTA gates (gp, gn), the
* common-mode loop between the CMFB output (cmo) and the OTA (cmi).
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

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
+ vgp vgn gp gn cmo cmi vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

* injection: voltage in series, current into the forward side
vzp gp vgp dc 0 ac 0
vzn gn vgn dc 0 ac 0
izp 0 gp dc 0 ac 0
izn 0 gn dc 0 ac 0
vzc cmi cmo dc 0 ac 0
izc 0 cmi dc 0 ac 0

.control
* differential loop: voltage injection
alter vzp acmag=0.5
alter vzn acmag=-0.5
ac dec 20 1 1g
let tv = -(v(vgp)-v(vgn))/(v(gp)-v(gn))
* differential loop: current injection
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=1
alter izn acmag=-1
ac dec 20 1 1g
let idiff = i(vzp)-i(vzn)
let ti = idiff/(2-idiff)
let tdm = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let mag = abs(tdm)
let ph = 180/pi*cph(tdm)
let ph0 = ph[0]
meas ac fc_main when mag=1 fall=1
meas ac phc_main find ph when mag=1 fall=1
let pm_main_deg = 180 + phc_main - 360*floor((ph0+180)/360)
echo "pm_main_deg = $&pm_main_deg"
let t0 = mag[0]
echo "loop_dc_main = $&t0"

* common-mode loop: voltage injection
alter izp acmag=0
alter izn acmag=0
alter vzc acmag=1
ac dec 20 1 1g
let tvc = -v(cmo)/v(cmi)
* common-mode loop: current injection
alter vzc acmag=0
alter izc acmag=1
ac dec 20 1 1g
let ic = i(vzc)
let tic = ic/(1-ic)
let tcm = (ac3.tvc*tic-1)/(ac3.tvc+tic+2)
let magc = abs(tcm)
let phcm = 180/pi*cph(tcm)
let phc0 = phcm[0]
meas ac fc_cm when magc=1 fall=1
meas ac phc_cm find phcm when magc=1 fall=1
let pm_cm_deg = 180 + phc_cm - 360*floor((phc0+180)/360)
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
