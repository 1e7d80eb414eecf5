CMFB range and common-mode loop margin
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vsrv vdd ibs 0.6

* cmfb alone, outputs forced about vcm
xcm  fop fon vcm fcmc ibc vdd 0 cmfb
xwcm fcmc xcm.sense 0 cmfb_wires
vdx dx 0 dc 0
vcx cx 0 dc 0
ec mid vcm cx 0 1
ep fop mid dx 0 1
en fon mid dx 0 -1
vhold fcmc 0 dc 0.6

* closed capacitive loop, common mode broken at cmc
iref2 vdd ibias2 5u
xbias2 ibias2 vcm2 ibo2 ibc2 ibs2 vrfb2 vdd 0 bias
vsrv2 vdd ibs2 0.6
xotb gp gn bop bon cmcx ibo2 vdd 0 ota
xwotb xotb.foldn xotb.foldp xotb.tail bop bon gp gn 0 ota_wires
xcmb bop bon vcm2 cmcy ibc2 vdd 0 cmfb
xwcmb cmcy xcmb.sense 0 cmfb_wires
vz cmcx cmcy dc 0 ac 0
iz 0 cmcx dc 0 ac 0
rchp bop outp 1.5k
rchn bon outn 1.5k
cldp outp 0 5p
cldn outn 0 5p
rfbp outp fbp 1.5k
rfbn outn fbn 1.5k
cfbp fbp gn 1p
cfbn fbn gp 1p
rbp fbp gn 10g
rbn fbn gp 10g
cinp gp sp 10p
cinn gn sn 10p
rsp sp 0 2.2k
rsn sn 0 2.2k
chpp gp 0 2p
chpn gn 0 2p

.control
set num_threads=1

* hold the forced cmc where the closed loop settles
op
let cmc0 = v(cmcy)
print cmc0
alter vhold dc = $&cmc0

* output current at vcm and its slope
op
set op_centre = $curplot
let iout0 = vhold#branch
print iout0
alter vcx = 0.005
op
set op_up = $curplot
alter vcx = -0.005
op
let slope = ({$op_up}.vhold#branch - vhold#branch)/0.01
set op_slope = $curplot
print slope

* differential sweep, error referred to the output common mode
alter vcx = 0
dc vdx 0 0.6 0.005
let cm_err_mv = 1000*(vhold#branch - {$op_centre}.iout0)/{$op_slope}.slope
let cm_err_abs = abs(cm_err_mv)
meas dc diff_range_v when cm_err_abs=10 cross=1
let err_at_250_mv = cm_err_mv[50]
let err_at_300_mv = cm_err_mv[60]
print diff_range_v err_at_250_mv err_at_300_mv

* common-mode sweep, slope against the centre
dc vcx -0.45 0.45 0.01
let gcm = deriv(vhold#branch)/{$op_slope}.slope
let cm_gain_at_m250 = gcm[20]
let cm_gain_at_p250 = gcm[70]
print cm_gain_at_m250 cm_gain_at_p250

* common-mode loop, voltage then current injection
alter vz acmag=1
ac dec 20 1k 1g
let tv = -v(cmcy)/v(cmcx)
set ac_volt = $curplot
alter vz acmag=0
alter iz acmag=1
ac dec 20 1k 1g
let iy = vz#branch
let ti = -iy/(1 - iy)
let t = ({$ac_volt}.tv*ti - 1)/({$ac_volt}.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac tcm_dc_db find tdb at=1k
meas ac fc_cm when tdb=0
meas ac tph_c find tph when tdb=0
let pm_cm_deg = 180 + tph_c
let fc_cm_mhz = fc_cm/1e6
print tcm_dc_db fc_cm_mhz pm_cm_deg
.endc

.end
