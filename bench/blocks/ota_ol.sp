OTA open loop and main loop margin
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vsrv vdd ibs 0.6

* open-loop copy, dc closed by inductors, 6 pF per side
xota vip vin vop von cmc ibo vdd 0 ota
xwota xota.foldn xota.foldp xota.tail vop von vip vin 0 ota_wires
xcm  vop von vcm cmc ibc vdd 0 cmfb
xwcm cmc xcm.sense 0 cmfb_wires
lfp vop vin 1g
lfn von vip 1g
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cip acp vip 1
cin acn vin 1
clp vop 0 6p
cln von 0 6p

* short-circuit output current, for the folding pole
xots sip sin sop son scmc ibo3 vdd 0 ota
xwots xots.foldn xots.foldp xots.tail sop son sip sin 0 ota_wires
xcms sop son vcm scmc ibc3 vdd 0 cmfb
xwcms scmc xcms.sense 0 cmfb_wires
iref3 vdd ibias3 5u
xbias3 ibias3 vcm3 ibo3 ibc3 ibs3 vrfb3 vdd 0 bias
vsrv3 vdd ibs3 0.6
lsp sop sin 1g
lsn son sip 1g
csip acp sip 1
csin acn sin 1
vshp sop shp 0
vshn son shn 0
cshp shp 0 1
cshn shn 0 1

* closed capacitive loop, broken at the gates
xotb gp gn bop bon bcmc ibo2 vdd 0 ota
xwotb xotb.foldn xotb.foldp xotb.tail bop bon gp gn 0 ota_wires
xcmb bop bon vcm bcmc ibc2 vdd 0 cmfb
xwcmb bcmc xcmb.sense 0 cmfb_wires
iref2 vdd ibias2 5u
xbias2 ibias2 vcm2 ibo2 ibc2 ibs2 vrfb2 vdd 0 bias
vsrv2 vdd ibs2 0.6
rchp bop outp 1.5k
rchn bon outn 1.5k
cldp outp 0 5p
cldn outn 0 5p
rfbp outp fbp 1.5k
rfbn outn fbn 1.5k
cfbp fbp yn 1p
cfbn fbn yp 1p
rbp fbp yn 10g
rbn fbn yp 10g
cinp yp sp 10p
cinn yn sn 10p
rsp sp 0 2.2k
rsn sn 0 2.2k
chpp yp 0 2p
chpn yn 0 2p
vzp gp yp dc 0 ac 0
vzn gn yn dc 0 ac 0
izp 0 gp dc 0 ac 0
izn 0 gn dc 0 ac 0

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6/3
print idd_ua
let ib_servo_ua = i(vsrv)*1e6
print ib_servo_ua

* open-loop gain
ac dec 20 10 1g
let adb = db(v(vop)-v(von))
let aph = 180*cph(v(vop)-v(von))/pi
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0
let gbw_mhz = gbw_hz/1e6
print gbw_mhz
meas ac ph_ol find aph when adb=0
let pm_ol_deg = 180 + ph_ol
print pm_ol_deg
let ishort = db(i(vshp)-i(vshn))
meas ac ishort_lf find ishort at=1k
let ishort_rel = ishort - ishort_lf
meas ac fold_hz when ishort_rel=-3
let fold_mhz = fold_hz/1e6
print fold_mhz
let gm_pair_us = @m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
print gm_pair_us

* voltage injection
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac dec 20 1k 1g
let tv = -(v(yp)-v(yn))/(v(gp)-v(gn))
set ac_volt = $curplot

* current injection
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac dec 20 1k 1g
let iy = vzp#branch - vzn#branch
let ix = 1 - iy
let ti = -iy/ix
let t = ({$ac_volt}.tv*ti - 1)/({$ac_volt}.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac fc_main when tdb=0
meas ac tph_c find tph when tdb=0
let pm_deg = 180 + tph_c
let fc_main_mhz = fc_main/1e6
print fc_main_mhz pm_deg
.endc

.end
