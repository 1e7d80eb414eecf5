servo integrator amplifier, differential and common-mode loop gain

* supply, references and tuning (fast setting)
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

* amplifier outputs feeding the servo: 1 kOhm and the 5 pF load per side
vamp vamp 0 {vdd/2}
rap vamp inp 1k
ran vamp inn 1k
cap_p inp 0 5p
can_n inn 0 5p

* differential loop, opened at the amplifier's gates
iibd ibd 0 2u
iitd vdd itd {itune_fast}
xotad gdp gdn odp odn cmd cmd vcm ibd vdd 0 servo_ota
xnetd inp inn sdp sdn odp odn hdp hdn hold hold_b itd vcm vdd 0 servo_network
lbdp sdp gdp 1e9
lbdn sdn gdn 1e9
vxdp xdp 0 dc 0 ac 0.5
vxdn xdn 0 dc 0 ac -0.5
cxdp xdp gdp 1
cxdn xdn gdn 1
* second amplifier loading the summing nodes as the real gates do
iibl ibl 0 2u
xotal sdp sdn ldp ldn lcm lcm vcm ibl vdd 0 servo_ota
* injection chopper and Chp into the main amplifier's virtual ground
xchd hdp hdn cdp cdn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchpd cdp vgd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchnd cdn vgd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgd vgd vref 1k

* common-mode loop, opened between the sense node and the sources' gates
iibc ibc 0 2u
iitc vdd itc {itune_fast}
xotac scp scn ocp ocn cmo cmi vcm ibc vdd 0 servo_ota
xnetc inp inn scp scn ocp ocn hcp hcn hold hold_b itc vcm vdd 0 servo_network
lbc cmo cmi 1e9
vxc xc 0 dc 0 ac 1
cxc xc cmi 1
xchc hcp hcn ccp ccn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchpc ccp vgc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchnc ccn vgc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgc vgc vref 1k

* complete servo, closed, for its output common mode
iibs ibs 0 2u
iits vdd its {itune_fast}
xservo inp inn hsp hsn hold hold_b its vcm ibs vdd 0 servo
xchs hsp hsn csp csn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchps csp vgs sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchns csn vgs sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgs vgs vref 1k

.control
op
let out_cm_mv = 1e3*((v(hsp)+v(hsn))/2 - v(vref))
echo "out_cm_mv = $&out_cm_mv"
ac dec 40 1 100meg
let tdm = -(v(sdp)-v(sdn))/(v(gdp)-v(gdn))
let tcm = -v(cmo)/v(cmi)
let gdm = db(tdm)
let gcm = db(tcm)
let pdm = 180/pi*cph(tdm)
let pcm = 180/pi*cph(tcm)
meas ac fu_dm when gdm=0 fall=last
meas ac fu_cm when gcm=0 fall=last
meas ac ph_dm find pdm at=fu_dm
meas ac ph_cm find pcm at=fu_cm
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let pm_deg = min(pm_dm_deg, pm_cm_deg)
let fu_dm_khz = fu_dm/1e3
let fu_cm_khz = fu_cm/1e3
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_deg = $&pm_deg"
echo "fu_dm_khz = $&fu_dm_khz"
echo "fu_cm_khz = $&fu_cm_khz"
.endc
.end
