* DC servo integrator

.subckt servo inp inn hpp hpn hold hold_b itune vcm ib vdd vss
xota sp sn hpp hpn cmfb cmfb vcm ib vdd vss servo_ota
xnet inp inn sp sn hpp hpn hold hold_b itune vcm vdd vss servo_network
.ends servo

* Integrator amplifier: folded cascode with its own common-mode loop. The
* output on each side falls as that side's gate rises. The common-mode loop
* closes from cmo to cmi, which are split only so that a testbench can open it.
.subckt servo_ota gp gn op on cmo cmi vcm ib vdd vss
* bias reference, 2 uA sunk by the bias block
* Each reference diode carries an lvt device on top, gated like the diode,
* so the reference runs at the low Vds of the mirrors that copy it.
xmpb rb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 4 units of 0.5 uA
xmpbc ib ib rb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg, drops xmpb's Vsd
xmpa vnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 0.5 uA
xmna ra vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of every nmos sink
xmnac vnb vnb ra vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copies the cascodes, so ra sits at the folding nodes' level
xmnd vpc vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA into the cascode bias
xmpd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak W/L sets vpc 0.2 V below the cascodes' own Vsg

* input pair in its own well, tail 6 uA
xmpt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 ; 12 units, 6 uA
xmp1 f1 gp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=3 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; 360 um2 for sigma(Vos) < 1 mV
xmp2 f2 gn tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=3 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; matches xmp1

* folding sinks and nmos cascodes
xmn1 f1 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9 ; 9 units, 4.5 uA, 144 um2 for flicker
xmn2 f2 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9 ; matches xmn1
* The lvt cascodes share the sinks' gate: the Vgs gap between the two device
* types keeps the sinks saturated without a bias branch of their own.
xmn3 op vnb f1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; 3 x xmnac, low Vgs at 1.5 uA
xmn4 on vnb f2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; matches xmn3

* pmos sources under common-mode control, and their cascodes
xmp3 pc1 cmi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; 3 units, 1.5 uA
xmp4 pc2 cmi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; matches xmp3
xmp5 op vpc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg for output swing
xmp6 on vpc pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp5

* common-mode feedback, degenerated pairs comparing each output with vcm
xmc1 vcd op c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, range from rc1
xmc2 cmo vcm c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmc1
xmc3 vcd on c3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmc1
xmc4 cmo vcm c4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmc1
xrc1 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=300 ; 300 kOhm, linear past +-0.3 V
xrc2 c3 c4 vss sky130_fd_pr__res_high_po w=0.35 l=300 ; matches xrc1
xms1 c1 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units, 1 uA
xms2 c2 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units, 1 uA
xms3 c3 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units, 1 uA
xms4 c4 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units, 1 uA
xmpc rc cmo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 4 units, 2 uA from the pairs
xmpcc cmo cmo rc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg, as xmpbc
xmpe vcd vcd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; matches the xmpc load

* estimated wire loads, dropped once drawn
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
cw_cmo cmo vss 3f
.ends servo_ota

* Tuned input stacks, integrating capacitors, clear and hold switches, reservoirs
.subckt servo_network inp inn sp sn hpp hpn hold hold_b itune vcm vdd vss
* tuned input stacks, gate from a replica at vcm carrying itune
* Rint is about 6 n UT / (itune / 8): the replica is 8 times wider than a stack device.
xmt1 itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, nA mirror
xmt2 vgt itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmt1
xmr vgt vgt vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; 8 stack devices wide
xcg vgt vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1 mult=1 ; one unit, filters the gate
xrp1 inp vgt r1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion at nA
xrp2 r1p vgt r2p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrp3 r2p vgt r3p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrp4 r3p vgt r4p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrp5 r4p vgt r5p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrp6 r5p vgt sp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrn1 inn vgt r1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xrp1
xrn2 r1n vgt r2n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrn3 r2n vgt r3n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrn4 r3n vgt r4n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrn5 r4n vgt r5n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6
xrn6 r5n vgt sn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stack of 6

* integrating capacitors, 5 units of 1 pF, bottom plate on the output
xcip sp hpp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=5 mult=5 ; 5 pF
xcin sn hpn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=5 mult=5 ; 5 pF

* clear T-switches, middle node held at vcm while the servo runs
xtp sp hpp hold hold_b vcm vdd vss servo_tswitch
xtn sn hpn hold hold_b vcm vdd vss servo_tswitch

* hold switch shorting the outputs
xmhn hpp hold hpn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kOhm at VCM
xmhp hpp hold_b hpn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few kOhm at VCM

* reservoirs for the injection chopper's charge, 20 units each
xcrp hpp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=20 mult=20 ; 20 pF
xcrn hpn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=20 mult=20 ; 20 pF

* estimated wire loads, dropped once drawn
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_hpp hpp vss 10f
cw_hpn hpn vss 10f
cw_vgt vgt vss 5f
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
