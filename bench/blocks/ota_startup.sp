OTA start-up from a supply ramp
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply ramp and bias current
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
xsrv ibs ibs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier in its capacitive loop, 5 pF per side
xota vgp vgn bop bon cmc ibo vdd 0 ota
xwota xota.foldn xota.foldp xota.tail bop bon vgp vgn 0 ota_wires
xcm  bop bon vcm cmc ibc vdd 0 cmfb
xwcm cmc xcm.sense 0 cmfb_wires
rchp bop outp 1.5k
rchn bon outn 1.5k
clp outp 0 5p
cln outn 0 5p
rfbp outp fbp 1.5k
rfbn outn fbn 1.5k
cfbp fbp vgn 1p
cfbn fbn vgp 1p
rbp fbp vgn 10g
rbn fbn vgp 10g
cinp sp vgp 10p
cinn sn vgn 10p
chpp vgp 0 2p
chpn vgn 0 2p
rsp sp vcm 2.2k
rsn sn vcm 2.2k

* vg reset to vcm, released at 50 us
vrst rst 0 pwl(0 1 50u 1 50.005u 0)
srp vgp vcm rst 0 swreset
srn vgn vcm rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=2k roff=1e14

.control
set num_threads=1
save bop bon vcm vdd xota.tail
tran 20n 300u
let vcm_final = vcm[length(vcm)-1]
let errp = abs(bop - vcm_final)
let errn = abs(bon - vcm_final)
let err = errp
let k = 0
while k < length(err)
  if errn[k] > errp[k]
    let err[k] = errn[k]
  end
  let k = k + 1
end
meas tran settle_s when err=0.05 cross=last
let settle_us = settle_s*1e6
print settle_us
let out_cm_mv = 1000*((bop[length(bop)-1] + bon[length(bon)-1])/2 - vcm_final)
let tail_vsd = vdd[length(vdd)-1] - xota.tail[length(vdd)-1]
print out_cm_mv tail_vsd
.endc

.end
