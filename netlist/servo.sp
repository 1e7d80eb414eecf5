* DC servo integrator

.subckt servo inp inn hpp hpn hold hold_b itune vcm ib vdd vss
xota sp sn op on cmfb cmfb vcm ib vdd vss servo_ota
xnet inp inn sp sn op on hpp hpn hold hold_b itune vcm vdd vss servo_network
.ends servo

* Integrator amplifier: folded cascode with its own common-mode loop. The
* output on each side falls as that side's gate rises. The common-mode loop
* closes from cmo to cmi, which are split only so that a testbench can open it.
* Every nmos current source is a degenerated unit (W=2 L=8 over 400 kOhm,
* 0.5 uA, about 0.2 V across the resistor), which keeps the folding sinks'
* noise current near 4kT/R instead of their own channel noise.
.subckt servo_ota gp gn op on cmo cmi vcm ib vdd vss
* bias reference, 2 uA sunk by the bias block
* Each reference diode carries an lvt device on top, gated like the diode,
* so the reference runs at the low Vds of the mirrors that copy it.
xmpb rb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 4 units of 0.5 uA
xmpbc ib ib rb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg, drops xmpb's Vsd
xmpa vnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 0.5 uA
xmna ra vnb sa vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of every nmos source
xrna sa vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kOhm unit degeneration
xmnac vnb vnb ra vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the cascodes, so ra sits at the folding nodes' level
xmnd vpc vnb sd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA into the cascode bias
xrnd sd vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; unit degeneration
xmpd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak W/L leaves the sources 0.35 to 0.5 V

* input pair in its own well, tail 11 uA
xmpt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22 mult=22 ; 22 units, 11 uA
xmp1 f1 gp tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.75 ad=139.2 as=139.2 pd=960.6 ps=960.6 ; 360 um2 for sigma(Vos) < 1 mV, near weak inversion
xmp2 f2 gn tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.75 ad=139.2 as=139.2 pd=960.6 ps=960.6 ; matches xmp1

* folding sinks and nmos cascodes
xmn1 f1 vnb s1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; 10 units, 5 uA
xrn1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=10 mult=10 ; 40 kOhm
xmn2 f2 vnb s2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 ; matches xmn1
xrn2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=10 mult=10 ; matches xrn1
* The lvt cascodes share the sinks' gate: the Vgs gap between the two device
* types keeps the sinks saturated without a bias branch of their own.
xmn3 op vnb f1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmnac, 0.5 uA
xmn4 on vnb f2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmn3

* fixed pmos sources and their cascodes
xmp3 pc1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 0.5 uA
xmp4 pc2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp3
xmp5 op vpc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg for output swing
xmp6 on vpc pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp5

* nmos sinks under common-mode control, 1 uA each at rest
xmn5 f1 cmi s5 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units
xrn5 s5 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=2 mult=2 ; 2 units
xmn6 f2 cmi s6 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; matches xmn5
xrn6 s6 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=2 mult=2 ; matches xrn5

* common-mode sense, resistors with a capacitive bypass, bottom plates on the outputs
* Sense the output common mode with resistors rather than with pairs on the
* outputs: at 1.62 V and -40 C no pair stays linear from 0.56 V to 1.06 V.
* The 8 MOhm load sets the integrator's DC gain near 53 dB at 85 C.
xrs1 op cms vss sky130_fd_pr__res_high_po w=0.35 l=8000 ; 8 MOhm
xrs2 on cms vss sky130_fd_pr__res_high_po w=0.35 l=8000 ; matches xrs1
xcs1 cms op sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 ; 0.2 pF
xcs2 cms on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 ; matches xcs1

* common-mode amplifier, sense against vcm, degenerated nmos diode loads
xmct ct ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 2 units, 1 uA
xmc1 vcd cms ct ct sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion
xmc2 cmo vcm ct ct sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmc1
xmcc cmo cmo rc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xmnac, so rc sits at the folding nodes' level
xmcn rc cmo sc vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, copied 1:2 by xmn5 and xmn6
xrcn sc vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; unit degeneration
xmec vcd vcd re vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmcc
xmen re vcd se vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmcn
xren se vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; matches xrcn

* estimated wire loads, dropped once drawn
cw_f1 f1 vss 10f
cw_f2 f2 vss 10f
cw_cmo cmo vss 3f
cw_cms cms vss 5f
cw_tail tail vss 5f
.ends servo_ota

* Tuned input stacks, integrating capacitors, clear and hold switches, reservoirs
.subckt servo_network inp inn sp sn op on hpp hpn hold hold_b itune vcm vdd vss
* tuned input stacks, gate from a replica at the inputs' common mode
* Rint is about 6 n UT / (itune / 7): the replica is 7 times wider than a stack device.
* The stack devices are wide and short for a low Vsg: at 1.62 V, -40 C and an
* input common mode of VCM - 0.1 V the replica's gate sits close to vss, where
* its nA sink begins to leave saturation.
xmt1 itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, nA mirror
xmt2 vgt itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmt1
xmr vgt vgt cm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7 ; 7 stack devices wide
xcg vgt cm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1 mult=1 ; one unit, filters the gate

* common-mode copy of the inputs for the replica
* The stacks conduct as exp(Vsg / n UT), so the replica must sit at the
* inputs' own level: 0.1 V of input common mode would otherwise move Rint by
* a factor of 20 to 100. The followers' gates draw no current from the
* amplifier outputs and put no load on them.
xmt3 um itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; itune into the pmos mirror
xmu1 um um vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nA mirror
xmu2 cmt um vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 4 itune
xmf1 fd inp cmt cmt sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower, itune
xmf2 fd inn cmt cmt sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmf1
xmfd cm cm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 itune at the followers' density
xmt4 cm itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; itune beside the replica's
* Hold the followers' drains at the level of cm, so that all three devices
* run at the same Vsd and cm settles within a few mV of the inputs.
xmfc vss vgt fd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14 mult=14 ; replica density at 2 itune

xrp1 inp vgt r1p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion at nA, low density for a low Vsg
xrp2 r1p vgt r2p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrp3 r2p vgt r3p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrp4 r3p vgt r4p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrp5 r4p vgt r5p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrp6 r5p vgt sp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrn1 inn vgt r1n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches xrp1
xrn2 r1n vgt r2n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrn3 r2n vgt r3n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrn4 r3n vgt r4n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrn5 r4n vgt r5n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6
xrn6 r5n vgt sn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stack of 6

* integrating capacitors, 5 units of 1 pF, bottom plate on the output
xcip sp op sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=5 mult=5 ; 5 pF
xcin sn on sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=5 mult=5 ; 5 pF

* clear T-switches, middle node held at vcm while the servo runs
xtp sp op hold hold_b vcm vdd vss servo_tswitch
xtn sn on hold hold_b vcm vdd vss servo_tswitch

* output switches and hold to vcm
* While held, the cleared integrator follows its own offset, so its outputs
* are disconnected and both injection nodes are tied to vcm: the correction
* is then exactly zero, whatever the amplifier's offset.
xmop op hold_b hpp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kOhm with the pmos
xmpp op hold hpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times the nmos, flat Ron
xmon on hold_b hpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmop
xmpn on hold hpn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmpp
xmhpn hpp hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kOhm at VCM
xmhpp hpp hold_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the nmos
xmhnn hpn hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xmhpn
xmhnp hpn hold_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmhpp

* reservoirs for the injection chopper's charge, 20 units each
xcrp hpp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=20 mult=20 ; 20 pF
xcrn hpn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=20 mult=20 ; 20 pF

* estimated wire loads, dropped once drawn
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_hpp hpp vss 10f
cw_hpn hpn vss 10f
cw_op op vss 5f
cw_on on vss 5f
cw_vgt vgt vss 5f
cw_cm cm vss 3f
.ends servo_network

* Clear switch across one integrating capacitor. Both series gates are on
* while hold is high; otherwise the middle node goes to vcm, so the gate on
* the summing node sees almost no voltage and leaks almost nothing.
.subckt servo_tswitch sum out hold hold_b vcm vdd vss
xn1 sum hold mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, least leakage
xp1 sum hold_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, least leakage
xn2 mid hold out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xp2 mid hold_b out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xn3 mid hold_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xp3 mid hold vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
.ends servo_tswitch
