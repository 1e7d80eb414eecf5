* Bias distribution

.subckt bias ibias vcm ib_ota ib_cmfb ib_servo vrfb vdd vss

* reference, self-cascoded
xmr0 rx   ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five 1 uA fingers
xmr1 ibias ibias rx vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ wide, holds xmr0 at low vds

* ota bias, 3 uA: the OTA runs at 1.5 times its unit currents, for the noise stretch goal at ff_hot
xmo0 ox     ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three fingers
xmo1 ib_ota ibias ox  vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ cascode

* cmfb bias, 1 uA
xmc0 cx      ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger
xmc1 ib_cmfb ibias cx  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* servo bias, 2 uA
xms0 sx       ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two fingers
xms1 ib_servo ibias sx  vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ cascode

* pseudo-resistor sink bias, about 1 nA a unit
xmf1 pf ibias f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; string of 4 units
xmf2 f1 ibias f2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; string of 4 units
xmf3 f2 ibias f3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; string of 4 units
xmf4 f3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; string of 4 units
xmpf pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; diode, 4 units
xmq1 vrfb pf r1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units in series, 3.5 nA, 1/12 of the diode's current
xmq2 r1 pf r2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units in series
xmq3 r2 pf r3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units in series
xmq4 r3 pf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units in series
xmnr vrfb vrfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; 4 sink units

* mid-supply divider
xrd1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=480 $ about 450 kOhm, 2 uA at 1.8 V
xrd2 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=480 $ about 450 kOhm, 2 uA at 1.8 V
xcd  vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 mult=5 mf=5 $ 20x20 um unit, about 4 pF

* estimated wire loads
cwvcm vcm vss 10f
cwib  ibias vss 5f
cwrfb vrfb vss 10f

.ends bias
