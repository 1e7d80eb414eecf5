* Current-tuned feedback pseudo-resistor

.subckt pseudo_resistor a b vcm vrfb vss

* half stack on the virtual-ground side, well on vcm
* Each half runs at its own reference's Vsg from its outer end, so whichever
* end is higher, the half on that side limits the current. The two polarities
* then match and the chopped swing at b does not pump charge onto a. The
* balance depends on node m staying small: keep xa4 and xb4 abutted across the
* well boundary (about 0.2 fF of strap), because each extra fF on m pulls a
* down by tens of mV at a 0.3 V swing.
xa1 na1 ga a   vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow and long, pA per device
xa2 na2 ga na1 vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; four keep Rfb >= 5 GOhm hot
xa3 na3 ga na2 vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xa1
xa4 m   ga na3 vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xa1

* half stack on the feedback side, well on b
xb1 nb1 gb b   b   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xa1
xb2 nb2 gb nb1 b   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xa1
xb3 nb3 gb nb2 b   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xa1
xb4 m   gb nb3 b   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xa1

* gate references, a's at vcm and b's riding on b
* No current may be drawn from a, so its reference sits at vcm, where a rests.
* The b diode takes its nA from the driven feedback node.
xra ga ga vcm vcm sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 95 times the W/L of a stack device
xrb gb gb b   b   sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xra
xsa ga vrfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit of the bias diode, about 1 nA
xsb gb vrfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xsa

* estimated wire and well loads, dropped once drawn
cwm  m vss 0.2f
cwga ga vss 2f
cwgb gb vss 2f
cwwb b vss 10f
.ends pseudo_resistor
