OTA output swing
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vsrv vdd ibs 0.6

* inverting gain of 10 with resistors, input about vcm
xota gp gn bop bon cmc ibo vdd 0 ota
xwota xota.foldn xota.foldp xota.tail bop bon gp gn 0 ota_wires
xcm  bop bon vcm cmc ibc vdd 0 cmfb
xwcm cmc xcm.sense 0 cmfb_wires
clp bop 0 6p
cln bon 0 6p
rfp bop gn 10meg
rfn bon gp 10meg
rip sp gp 1meg
rin sn gn 1meg
vd dx 0 dc 0
ep sp vcm dx 0 0.5
en sn vcm dx 0 -0.5

.control
set num_threads=1
dc vd -0.08 0.08 0.002
let vout = bop - bon
let slope = deriv(vout)
let ideal = slope[40]*v(dx)
let gerr = abs(vout - ideal)
let ocm = (bop + bon)/2
* one side reaches vcm + 0.3 V at a differential output of 0.6 V
meas dc vin_at_p when vout=0.6 cross=1
meas dc vin_at_n when vout=-0.6 cross=1
meas dc err_p find gerr when vout=0.6 cross=1
meas dc err_n find gerr when vout=-0.6 cross=1
let swing_err_mv = 1000*max(err_p, err_n)
meas dc slope_p find slope when vout=0.6 cross=1
meas dc slope_n find slope when vout=-0.6 cross=1
let gain_drop_pct = 100*(1 - min(slope_p, slope_n)/slope[40])
print swing_err_mv gain_drop_pct
.endc

.end
