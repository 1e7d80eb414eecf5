* Differential-difference CMFB

.subckt cmfb vop von vcm cmc ib vdd vss

* tail bias from ib
xmpi0 ib   ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA reference, area for the tails' ratio
xmpi1 vbt  ib   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA into tail diode, matches xmpi0
xmni0 vbt  vbt  vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ tail replica, one tail's size

* split tails
xmta1 sa1 vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1 uA, low vdsat, area for matching
xmta2 sa2 vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1 uA, low vdsat, area for matching
xmtb1 sb1 vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1 uA, low vdsat, area for matching
xmtb2 sb2 vbt vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1 uA, low vdsat, area for matching

* degenerated pairs
xma1 sense vop sa1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
xma2 ref   vcm sa2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
xmb1 sense von sb1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
xmb2 ref   vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, range I*R
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kOhm, range I*R

* loads
xmpa sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, area for the cmc offset
xmpb ref   ref   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps both drains alike

* sensed current into cmc, reference current out of it at dc
xmpc cmc   sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of sensed current, matches xmpa
xmpd refd  ref   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of reference current, matches xmpb
xmnd refd  refd  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xmnc
xmnc cmc   gc    vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two sink fingers, lowers the cm crossover

* xmnc is a diode above the zero and a copy of xmnd below it
xrg refd gc vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ about 1.6 MOhm, zero near 25 kHz
xcg gc cmc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=4 mf=4 m=4 $ about 4 pF, far above the gate of xmnc

.ends cmfb
