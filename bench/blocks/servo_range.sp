servo input common-mode range, DC gain and output common mode over the full swing

* supply, references, servo running
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rref vref vcm 100k
vhi hi 0 {vdd}
rhold 0 hold 200
rholdb hi hold_b 200
rp1 hi p1 200
rp1b 0 p1b 200
rp2 0 p2 200
rp2b hi p2b 200
.param dcm=0
.include $ROOT/bench/settings.inc

* amplifier outputs at VCM + dcm, differential step on the positive side
vcmi cmx 0 dc {vdd/2+dcm}
vdp xp cmx dc 0 ac 1
rap xp inp 1k
ran cmx inn 1k
cap_p inp 0 5p
can_n inn 0 5p

* fast setting
iibf ibf 0 2u
iitf vdd itf {itune_fast}
xsf inp inn hfp hfn hold hold_b itf vcm ibf vdd 0 servo
xchf hfp hfn cfp cfn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchpf cfp vgf sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchnf cfn vgf sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgf vgf vref 1k

* slow setting
iibs ibs 0 2u
iits vdd its {itune_slow}
xss inp inn hsp hsn hold hold_b its vcm ibs vdd 0 servo
xchs hsp hsn csp csn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchps csp vgs sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchns csn vgs sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgs vgs vref 1k

.control
* rest: common mode and the tail's headroom
op
let out_cm_mv = 1e3*((v(hfp)+v(hfn))/2 - v(vref))
let tail_vsd_mv = 1e3*(v(vdd) - v(xsf.xota.tail))
echo "out_cm_mv = $&out_cm_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"

* corners at both settings
ac dec 50 0.1 100k
let hf = db((v(hfp)-v(hfn))/(v(inp)-v(inn)))
let hs = db((v(hsp)-v(hsn))/(v(inp)-v(inn)))
meas ac f0_fast when hf=0 fall=1
meas ac f0_slow when hs=0 fall=1
let fc_fast_hz = 2*f0_fast
let fc_slow_hz = 2*f0_slow
echo "fc_fast_hz = $&fc_fast_hz"
echo "fc_slow_hz = $&fc_slow_hz"

* full range, +-0.25 V per side, both instances at the fast setting
let ifast = @iitf[dc]
alter iits dc=$&ifast
dc vdp -4m 4m 0.05m
let outd = v(hfp)-v(hfn)
let outc = 1e3*((v(hfp)+v(hfn))/2 - v(vref))
let vdin = v(xp)-v(cmx)
meas dc vd_hi find vdin when outd=-0.5
meas dc vd_lo find vdin when outd=0.5
meas dc cm_hi find outc when outd=-0.5
meas dc cm_lo find outc when outd=0.5
let a0_db = db(1/abs(vd_hi - vd_lo))
let out_cm_full_mv = cm_hi
if abs(cm_lo) > abs(cm_hi)
  let out_cm_full_mv = cm_lo
end
echo "a0_db = $&a0_db"
echo "out_cm_full_mv = $&out_cm_full_mv"
.endc
.end
