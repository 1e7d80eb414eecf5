* ccia analog top
* Loop-break ports: vgp/vgn are the input network's virtual-ground nodes and
* gp/gn the OTA gates; cmo is the CMFB output and cmi the OTA's common-mode
* control. Every user ties vgp=gp, vgn=gn and cmo=cmi; only the stability
* bench opens them to inject its test signals.
.subckt ccia inp inn outp outn p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
+ rst_vg rst_vg_b hold hold_b
+ ibias itune vgp vgn gp gn cmo cmi vdd vss

* bias and mid-supply reference
xbias ibias vcm ib_ota ib_cmfb ib_servo vrfb vdd vss bias

* drawn core: OTA, CMFB and the four choppers
xcore inp inn ap an gp gn outp outn fbp fbn hpp hpn cp cn cmo cmi vcm ib_ota ib_cmfb
+ p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out vdd vss ccia_core

* input capacitors (bottom plate on the chopper side)
xcinp vgp ap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=10 mf=10 m=10
xcinn vgn an sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=10 mf=10 m=10

* feedback capacitors and pseudo-resistors
xcfbp vgp fbp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xcfbn vgn fbn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xrfbp vgp fbp vcm vrfb vss pseudo_resistor
xrfbn vgn fbn vcm vrfb vss pseudo_resistor

* DC servo and its injection capacitors
xservo outp outn hpp hpn hold hold_b itune vcm ib_servo vdd vss servo
xchpp vgp cp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 mf=2 m=2
xchpn vgn cn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 mf=2 m=2

* vg reset switches to VCM
xrsnp vgp rst_vg vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrspp vgp rst_vg_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsnn vgn rst_vg vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrspn vgn rst_vg_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads of the routes outside the core
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwap ap vss 40f
cwan an vss 40f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwfbp fbp vss 15f
cwfbn fbn vss 15f
cwcp cp vss 25f
cwcn cn vss 25f
.ends ccia
