* DC servo integrator

.subckt servo inp inn hpp hpn hold hold_b itune vcm ib vdd vss
xota sp sn op on cmfb cmfb vcm ib vdd vss servo_ota
xnet inp inn sp sn op on hpp hpn hold hold_b itune vcm vdd vss servo_network
.ends servo

* Integrator amplifier: a gain stage on diode loads ahead of a folded cascode
* with its own common-mode loop. The output on each side falls as that side's
* gate rises. The folded cascode's output node is the dominant pole, with the
* network's 10 pF capacitors on op and on as its load. The common-mode loop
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
xmnac vnb vnb ra vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copies the cascodes, so ra sits at the folding nodes' level
xmnd vpc vnb sd vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA into the cascode bias
xrnd sd vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; unit degeneration
xmpd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak W/L leaves the sources 0.35 to 0.5 V

* input pair in its own well, tail 9 uA
xmpt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 mult=18 ; 18 units, 9 uA
xmp1 d1 gp tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.75 ad=139.2 as=139.2 pd=960.6 ps=960.6 ; 360 um2 for sigma(Vos) < 1 mV, near weak inversion
xmp2 d2 gn tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.75 ad=139.2 as=139.2 pd=960.6 ps=960.6 ; matches xmp1

* first-stage loads: fixed sinks take 4 of the 4.5 uA, diodes the rest
* Each diode has a cross-coupled device of a fifth of its size beside it, so
* the first stage's differential gain is about 12 while its common mode is
* still held by the diodes, and the stage needs no common-mode loop.
xml1 d1 vnb sl1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; 8 units, 4 uA
xrl1 sl1 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=8 mult=8 ; 50 kOhm
xml2 d2 vnb sl2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; matches xml1
xrl2 sl2 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=8 mult=8 ; matches xrl1
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 ; 5 units, 0.4 uA, standard Vt holds d1 high enough for xml1
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 ; matches xmd1
xmx1 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, a fifth of the diode's gm
xmx2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmx1

* second-stage pair, folded into the output branches, tail 2 uA
* Each side's first-stage drain drives the far side's second-stage device,
* so the output on each side still falls as that side's gate rises.
xmqt tq ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; 4 units, 2 uA
xmq1 f1 d2 tq tq sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; its offset divides by the first stage's gain
xmq2 f2 d1 tq tq sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmq1

* folding sinks and nmos cascodes
xmn1 f1 vnb s1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2 units, 1 uA
xrn1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=2 mult=2 ; 200 kOhm
xmn2 f2 vnb s2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; matches xmn1
xrn2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 m=2 mult=2 ; matches xrn1
* The lvt cascodes share the sinks' gate, and the Vgs gap between the two
* device types keeps the sinks saturated without a bias branch of their own.
* The cascodes are wide so that they run in weak inversion at a low Vgs,
* which leaves every unit 100 mV or more beyond vdsat at every corner.
xmn3 op vnb f1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as xmnac, 0.5 uA in weak inversion
xmn4 on vnb f2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmn3

* fixed pmos sources and their cascodes
xmp3 pc1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, 0.5 uA
xmp4 pc2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp3
xmp5 op vpc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vsg for output swing
xmp6 on vpc pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmp5

* nmos sinks under common-mode control, 0.5 uA each at rest
xmn5 f1 cmi s5 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit
xrn5 s5 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; one unit
xmn6 f2 cmi s6 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmn5
xrn6 s6 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; matches xrn5

* common-mode sense, resistors with a capacitive bypass, bottom plates on the outputs
* Sense the output common mode with resistors rather than with pairs on the
* outputs: at 1.62 V and -40 C no pair stays linear from 0.56 V to 1.06 V.
* At full correction the injection chopper draws about 100 nA from each
* output, the load of 2.5 MOhm per side that sets the integrator's DC gain.
xrs1 op cms vss sky130_fd_pr__res_high_po w=0.35 l=8000 ; 8 MOhm
xrs2 on cms vss sky130_fd_pr__res_high_po w=0.35 l=8000 ; matches xrs1
xcs1 cms op sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 mf=1 ; 0.2 pF
xcs2 cms on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1 mf=1 ; matches xcs1

* common-mode amplifier, sense against vcm, degenerated nmos diode loads
xmct ct ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 2 units, 1 uA
xmc1 vcd cms ct ct sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, short for a low Vsg that leaves xmct 100 mV at ss_cold
xmc2 cmo vcm ct ct sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmc1
xmcc cmo cmo rc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as xmnac, so rc sits at the folding nodes' level
xmcn rc cmo sc vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, copied 1:1 by xmn5 and xmn6
xrcn sc vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; unit degeneration
xmec vcd vcd re vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmcc
xmen re vcd se vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmcn
xren se vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; matches xrcn

* estimated wire loads, dropped once drawn
cw_f1 f1 vss 10f
cw_f2 f2 vss 10f
cw_cmo cmo vss 3f
cw_cms cms vss 5f
cw_tail tail vss 5f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_tq tq vss 3f
.ends servo_ota

* Tuned input stacks, integrating capacitors, clear and hold switches, reservoirs
.subckt servo_network inp inn sp sn op on hpp hpn hold hold_b itune vcm vdd vss
* tuned input stacks
* Each stack runs from its input to its summing node; both share one ladder
* from inp to inn, whose middle sits at the summing nodes' level.
xbias itune bp vdd vss servo_rint_bias
xrp inp sp ctr bp itune vdd vss servo_rint
xrn inn sn ctr bp itune vdd vss servo_rint

* integrating capacitors, 10 units of 1 pF, bottom plate on the output
xcip sp op sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=10 mult=10 mf=10 ; 10 pF
xcin sn on sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=10 mult=10 mf=10 ; 10 pF

* clear T-switches, middle node held at vcm while the servo runs
xtp sp op hold hold_b vcm vdd vss servo_tswitch
xtn sn on hold hold_b vcm vdd vss servo_tswitch

* output isolation and compensation
* Every chopper edge takes 1 pC from each reservoir. Through the switches
* alone that charge came back from op within 40 ns, kicked the summing nodes
* through Cint and made the amplifier slew, and the kicks' average reached the
* output. The resistors spread the recharge over microseconds, well inside
* the amplifier's current, and the capacitors take over the reservoirs' role
* as the dominant-pole load. Their thermal noise reaches the signal band
* through CH_hp at Chp/Cin, which bounds them from above.
xrip op opr vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kOhm, recharge in 4 us inside a half period, 11 nV/rtHz at the input
xrin on onr vss sky130_fd_pr__res_high_po w=0.35 l=100 ; matches xrip
xccp op vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=10 mult=10 mf=10 ; 10 pF
xccn on vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=10 mult=10 mf=10 ; matches xccp

* output switches and hold to vcm
* While held, the cleared integrator follows its own offset, so its outputs
* are disconnected and both injection nodes are tied to vcm: the correction
* is then exactly zero, whatever the amplifier's offset.
xmop opr hold_b hpp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kOhm with the pmos
xmpp opr hold hpp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times the nmos, flat Ron
xmon onr hold_b hpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmop
xmpn onr hold hpn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmpp
xmhpn hpp hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few kOhm at VCM
xmhpp hpp hold_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the nmos
xmhnn hpn hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xmhpn
xmhnp hpn hold_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xmhpp

* reservoirs for the injection chopper's charge, 40 units each
xcrp hpp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=40 mult=40 mf=40 ; 40 pF
xcrn hpn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=40 mult=40 mf=40 ; 40 pF

* estimated wire loads, dropped once drawn
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_hpp hpp vss 10f
cw_hpn hpn vss 10f
cw_op op vss 5f
cw_on on vss 5f
cw_ctr ctr vss 3f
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

* Mirror references for the stack cells, itune in
.subckt servo_rint_bias itune bp vdd vss
xmt1 itune itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; 8 units, so a unit copies itune/8
xmt2 bp itune vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmt1
xmu1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nA mirror
cw_bp bp vss 20f
cw_itune itune vss 20f
.ends servo_rint_bias

* One side of Rint: fourteen cells from the input to the summing node, with
* the half ladder from the input to the ladder's middle
.subckt servo_rint in sum ctr bp bn vdd vss
xc1  in  n1  in  l1  bp bn vdd vss servo_rint_cell
xc2  n1  n2  l1  l2  bp bn vdd vss servo_rint_cell
xc3  n2  n3  l2  l3  bp bn vdd vss servo_rint_cell
xc4  n3  n4  l3  l4  bp bn vdd vss servo_rint_cell
xc5  n4  n5  l4  l5  bp bn vdd vss servo_rint_cell
xc6  n5  n6  l5  l6  bp bn vdd vss servo_rint_cell
xc7  n6  n7  l6  l7  bp bn vdd vss servo_rint_cell
xc8  n7  n8  l7  l8  bp bn vdd vss servo_rint_cell
xc9  n8  n9  l8  l9  bp bn vdd vss servo_rint_cell
xc10 n9  n10 l9  l10 bp bn vdd vss servo_rint_cell
xc11 n10 n11 l10 l11 bp bn vdd vss servo_rint_cell
xc12 n11 n12 l11 l12 bp bn vdd vss servo_rint_cell
xc13 n12 n13 l12 l13 bp bn vdd vss servo_rint_cell
xc14 n13 sum l13 ctr bp bn vdd vss servo_rint_cell
.ends servo_rint

* One stack device with its own gate and well bias
* The ladder tap sits at the device's middle. The diode hangs from the tap and
* puts the gate one reference Vsg below it, and the matched source above it
* returns the diode's current, so the ladder carries no net current. Gate and
* well then ride on the device's own middle, and its current goes as
* sinh(V / 2 UT) of its own share of the swing rather than as exp(V / n UT)
* of the whole.
.subckt servo_rint_cell a b la lb bp bn vdd vss
xla la tap vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 0.5 MOhm, half a cell of the ladder
xlb tap lb vss sky130_fd_pr__res_high_po w=0.35 l=500 ; matches xla
xsrc tap bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; itune/8 into the tap
xd g g tap tap sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; density reference, long for a low zero-Vsg current at ff_hot
xsnk g bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; itune/8 out of the diode
xr a g b tap sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 ; three times xd, sets Rint
cw_tap tap vss 10f
cw_g g vss 3f
.ends servo_rint_cell
