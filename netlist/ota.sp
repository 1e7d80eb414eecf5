* Folded-cascode OTA

.subckt ota vip vin vop von cmc ib vdd vss

* bias generation from ib
xmpb0 ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=14 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 3 uA unit, matches sources
xmpb1 vbn  ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1.5 uA into sink replica
xmnb0 vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink replica, 1/13 of sink
xmnb1 vbtc vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA for tail reference
xmnb3 vbt  vbnc vbtc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps vds near the replica's
xmpt0 vbt  vbt  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail replica, 1/40 of tail
xmnb2 vbpc vbn  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA for pmos cascode bias
xmpc0 vbpc vbpc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w/l of 0.1 keeps xmp3 and xmp4 100 mV beyond vdsat
xmpb2 vbnc ib   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1.5 uA for nmos cascode bias
xmnc0 vbnc vbnc vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=9 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low w/l sets folding node

* input pair in its own well
xmpt  tail  vbt vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=640 l=4 nf=40 ad=92.8 as=97.44 pd=663.2 ps=696.36 $ 60 uA, wide for low vds, long for low gds
xmp1  foldn vip tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=8 ad=92.8 as=116 pd=642.3 ps=802.9 $ weak inversion for gm, area for 1/f
xmp2  foldp vin tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=8 ad=92.8 as=116 pd=642.3 ps=802.9 $ weak inversion for gm, area for 1/f

* folding sinks
xmn1  foldn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=8 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06 $ fixed share, high overdrive, area for 1/f
xmn2  foldp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=8 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06 $ fixed share, high overdrive, area for 1/f
xmn3  foldn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ steered share, 18 uA from cmc for cm loop gain
xmn4  foldp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ steered share, 18 uA from cmc for cm loop gain

* cascodes
xmn5  von vbnc foldn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gain against fold pole
xmn6  vop vbnc foldp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gain against fold pole
xmp5  von vbpc srcn vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vdsat for swing
xmp6  vop vbpc srcp vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vdsat for swing

* output current sources
xmp3  srcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=14 nf=5 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ 7.5 uA, 245 um2 for 1/f
xmp4  srcp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=14 nf=5 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ 7.5 uA, 245 um2 for 1/f

.ends ota
