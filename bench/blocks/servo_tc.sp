servo integrator unity-gain frequency and high-pass corner, both tuning settings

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
.include $ROOT/bench/settings.inc

* amplifier outputs, differential test signal behind 1 kOhm per side
vap ap vref dc 0 ac 0.5
van an vref dc 0 ac -0.5
rap ap inp 1k
ran an inn 1k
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
ac dec 50 0.01 1meg
let hf = db((v(hfp)-v(hfn))/(v(inp)-v(inn)))
let hs = db((v(hsp)-v(hsn))/(v(inp)-v(inn)))
let phf = 180/pi*cph((v(hfp)-v(hfn))/(v(inp)-v(inn)))
meas ac f0_fast when hf=0 fall=1
meas ac f0_slow when hs=0 fall=1
meas ac a0_fast_db find hf at=0.01
meas ac ph_fast find phf at=f0_fast

* corner through Chp/Cfb = 2, Rint from Cint = 10 pF
let fc_fast_hz = 2*f0_fast
let fc_slow_hz = 2*f0_slow
let rint_fast_mohm = 1/(2*pi*f0_fast*10p)/1e6
let rint_slow_mohm = 1/(2*pi*f0_slow*10p)/1e6
let fast_over_slow = f0_fast/f0_slow
echo "fc_fast_hz = $&fc_fast_hz"
echo "fc_slow_hz = $&fc_slow_hz"
echo "rint_fast_mohm = $&rint_fast_mohm"
echo "rint_slow_mohm = $&rint_slow_mohm"
echo "fast_over_slow = $&fast_over_slow"
.endc
.end
