OTA noise in the closed capacitive loop
.include $ROOT/bench/blocks/ota_wires.inc
.include $ROOT/bench/blocks/cmfb_wires.inc

* supply and bias
vdd vdd 0 {vdd}
iref vdd ibias 5u
xbias ibias vcm ibo ibc ibs vrfb vdd 0 bias
vsrv vdd ibs 0.6

* amplifier, output chopper and load
xota vgp vgn bop bon cmc ibo vdd 0 ota
xwota xota.foldn xota.foldp xota.tail bop bon vgp vgn 0 ota_wires
xcm  bop bon vcm cmc ibc vdd 0 cmfb
xwcm cmc xcm.sense 0 cmfb_wires
rchp bop outp 1.5k
rchn bon outn 1.5k
clp outp 0 5p
cln outn 0 5p

* capacitive feedback, 10 GOhm for the pseudo-resistors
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
vinp sp 0 dc 0 ac 1
vinn sn 0 dc 0

.control
set num_threads=1
noise v(outp,outn) vinp lin 101 45k 55k
setplot noise1
let irn2 = mean(inoise_spectrum^2)
let irn_nv = sqrt(irn2)*1e9
print irn_nv
let gain_db = db(onoise_spectrum[50]/inoise_spectrum[50])
print gain_db
noise v(outp,outn) vinp lin 2 50k 50.001k 1
let gain = 10^(noise1.gain_db/20)

* group contributions at 50 kHz, input-referred
* The tail, its bias chain, the cmfb and the bias block are left out. They reach the
* differential output only through mismatch, and the log integrator turns their zero into nan.
let n_pair_nv = sqrt("onoise_total.m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise_total.m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt"^2)*1e9/gain
let n_pair_flicker_nv = sqrt("onoise_total.m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf"^2 + "onoise_total.m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf"^2)*1e9/gain
let n_sink_nv = sqrt("onoise_total.m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_total.m.xota.xmn2.msky130_fd_pr__nfet_01v8_lvt"^2)*1e9/gain
let n_sink_flicker_nv = sqrt("onoise_total.m.xota.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf"^2 + "onoise_total.m.xota.xmn2.msky130_fd_pr__nfet_01v8_lvt.1overf"^2)*1e9/gain
let n_steer_nv = sqrt("onoise_total.m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_total.m.xota.xmn4.msky130_fd_pr__nfet_01v8_lvt"^2)*1e9/gain
let n_steer_flicker_nv = sqrt("onoise_total.m.xota.xmn3.msky130_fd_pr__nfet_01v8_lvt.1overf"^2 + "onoise_total.m.xota.xmn4.msky130_fd_pr__nfet_01v8_lvt.1overf"^2)*1e9/gain
let n_source_nv = sqrt("onoise_total.m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise_total.m.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt"^2)*1e9/gain
let n_source_flicker_nv = sqrt("onoise_total.m.xota.xmp3.msky130_fd_pr__pfet_01v8_lvt.1overf"^2 + "onoise_total.m.xota.xmp4.msky130_fd_pr__pfet_01v8_lvt.1overf"^2)*1e9/gain
let n_cascode_nv = sqrt("onoise_total.m.xota.xmn5.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_total.m.xota.xmn6.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_total.m.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise_total.m.xota.xmp6.msky130_fd_pr__pfet_01v8_lvt"^2)*1e9/gain
let n_total_nv = noise3.onoise_spectrum[0]*1e9/gain
print n_pair_nv
print n_pair_flicker_nv
print n_sink_nv
print n_sink_flicker_nv
print n_steer_nv
print n_steer_flicker_nv
print n_source_nv
print n_source_flicker_nv
print n_cascode_nv
print n_total_nv
.endc

.end
