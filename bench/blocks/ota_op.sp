OTA operating point
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vsrv vdd ibs 0.6

* amplifier with dc feedback through inductors
xota vip vin vop von cmc ibo vdd 0 ota
xwota xota.foldn xota.foldp xota.tail vop von vip vin 0 ota_wires
xcm  vop von vcm cmc ibc vdd 0 cmfb
xwcm cmc xcm.sense 0 cmfb_wires
lfp vop vin 1g
lfn von vip 1g
clp vop 0 6p
cln von 0 6p

* servo pin compliance
iref2 vdd ibias2 5u
xbias2 ibias2 vcm2 ibo2 ibc2 pin vrfb2 vdd 0 bias
vpin pin 0 dc 0.5
vbo vdd ibo2 0.9
vbc vdd ibc2 0.9

.control
set num_threads=1
op
let vdd_set = v(vdd)
let idd_ua = -i(vdd)*1e6
print idd_ua
print v(vcm) v(vop) v(von) v(vip) v(xota.tail) v(xota.foldn) v(xota.srcn) v(xota.vbn) v(xota.vbnc) v(xota.vbpc) v(ibo) v(xota.vbt) v(cmc)
print v(xcm.sa1) v(xcm.sa2) v(xcm.sense) v(xcm.vbt) v(xbias.rx) v(ibias)
let xota_xmp1_id = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let xota_xmp1_gm = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let xota_xmp1_gds = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let xota_xmp1_vdsat = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xota_xmp1_vth = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]
let xota_xmp1_vgs = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xota_xmp1_vds = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
print xota_xmp1_id xota_xmp1_gm xota_xmp1_gds xota_xmp1_vdsat xota_xmp1_vth xota_xmp1_vgs xota_xmp1_vds
let xota_xmpt_id = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[id]
let xota_xmpt_gm = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[gm]
let xota_xmpt_gds = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[gds]
let xota_xmpt_vdsat = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xota_xmpt_vth = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vth]
let xota_xmpt_vgs = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xota_xmpt_vds = @m.xota.xmpt.msky130_fd_pr__pfet_01v8_lvt[vds]
print xota_xmpt_id xota_xmpt_gm xota_xmpt_gds xota_xmpt_vdsat xota_xmpt_vth xota_xmpt_vgs xota_xmpt_vds
let xota_xmn1_id = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let xota_xmn1_gm = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let xota_xmn1_gds = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let xota_xmn1_vdsat = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xota_xmn1_vth = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let xota_xmn1_vgs = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xota_xmn1_vds = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
print xota_xmn1_id xota_xmn1_gm xota_xmn1_gds xota_xmn1_vdsat xota_xmn1_vth xota_xmn1_vgs xota_xmn1_vds
let xota_xmn3_id = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[id]
let xota_xmn3_gm = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[gm]
let xota_xmn3_gds = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[gds]
let xota_xmn3_vdsat = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xota_xmn3_vth = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[vth]
let xota_xmn3_vgs = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xota_xmn3_vds = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[vds]
print xota_xmn3_id xota_xmn3_gm xota_xmn3_gds xota_xmn3_vdsat xota_xmn3_vth xota_xmn3_vgs xota_xmn3_vds
let xota_xmn5_id = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[id]
let xota_xmn5_gm = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[gm]
let xota_xmn5_gds = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[gds]
let xota_xmn5_vdsat = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xota_xmn5_vth = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[vth]
let xota_xmn5_vgs = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xota_xmn5_vds = @m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt[vds]
print xota_xmn5_id xota_xmn5_gm xota_xmn5_gds xota_xmn5_vdsat xota_xmn5_vth xota_xmn5_vgs xota_xmn5_vds
let xota_xmp5_id = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]
let xota_xmp5_gm = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[gm]
let xota_xmp5_gds = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[gds]
let xota_xmp5_vdsat = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xota_xmp5_vth = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[vth]
let xota_xmp5_vgs = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xota_xmp5_vds = @m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds]
print xota_xmp5_id xota_xmp5_gm xota_xmp5_gds xota_xmp5_vdsat xota_xmp5_vth xota_xmp5_vgs xota_xmp5_vds
let xota_xmp3_id = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let xota_xmp3_gm = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let xota_xmp3_gds = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[gds]
let xota_xmp3_vdsat = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let xota_xmp3_vth = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vth]
let xota_xmp3_vgs = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vgs]
let xota_xmp3_vds = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]
print xota_xmp3_id xota_xmp3_gm xota_xmp3_gds xota_xmp3_vdsat xota_xmp3_vth xota_xmp3_vgs xota_xmp3_vds
let xcm_xma1_id = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[id]
let xcm_xma1_gm = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[gm]
let xcm_xma1_gds = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[gds]
let xcm_xma1_vdsat = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xcm_xma1_vth = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[vth]
let xcm_xma1_vgs = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xcm_xma1_vds = @m.xcm.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]
print xcm_xma1_id xcm_xma1_gm xcm_xma1_gds xcm_xma1_vdsat xcm_xma1_vth xcm_xma1_vgs xcm_xma1_vds
let xcm_xmta1_id = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[id]
let xcm_xmta1_gm = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[gm]
let xcm_xmta1_gds = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[gds]
let xcm_xmta1_vdsat = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xcm_xmta1_vth = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[vth]
let xcm_xmta1_vgs = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xcm_xmta1_vds = @m.xcm.xmta1.msky130_fd_pr__nfet_01v8_lvt[vds]
print xcm_xmta1_id xcm_xmta1_gm xcm_xmta1_gds xcm_xmta1_vdsat xcm_xmta1_vth xcm_xmta1_vgs xcm_xmta1_vds
let xcm_xmnc_id = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[id]
let xcm_xmnc_gm = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[gm]
let xcm_xmnc_gds = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[gds]
let xcm_xmnc_vdsat = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let xcm_xmnc_vth = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vth]
let xcm_xmnc_vgs = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vgs]
let xcm_xmnc_vds = @m.xcm.xmnc.msky130_fd_pr__nfet_01v8_lvt[vds]
print xcm_xmnc_id xcm_xmnc_gm xcm_xmnc_gds xcm_xmnc_vdsat xcm_xmnc_vth xcm_xmnc_vgs xcm_xmnc_vds
let ib_ua = @m.xota.xmpb0.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let irep_ua = @m.xota.xmpt0.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let isinkrep_ua = @m.xota.xmnb0.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let isrc_ua = @m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let isink_ua = @m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let isteer_ua = @m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
print ib_ua irep_ua isinkrep_ua isrc_ua isink_ua isteer_ua

* servo current from 0.5 V to vdd
dc vpin 0.5 {$&vdd_set} 0.01
let ipin = -i(vpin)*1e6
meas dc ib_servo_min_ua min ipin
meas dc ib_servo_max_ua max ipin
print ib_servo_min_ua ib_servo_max_ua
.endc

.end
