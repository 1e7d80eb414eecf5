* Chopped OTA core

.subckt ccia_core inp inn ap an gp gn outp outn fbp fbn hpp hpn cp cn cmo cmi
+ vcm ib_ota ib_cmfb p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out vdd vss

* input chopper, sensor side to the Cin bottom plates
xchin inp inn ap an p1_in p1b_in p2_in p2b_in vdd vss chopper wn=12 wp=48 l=0.5 $ Ron <= 1.2 kOhm at ss_cold, noise budget

* amplifier and its common-mode loop
xota gp gn oap oan cmi ib_ota vdd vss ota
xcmfb oap oan vcm cmo ib_cmfb vdd vss cmfb

* output chopper
xchout oap oan outp outn p1_out p1b_out p2_out p2b_out vdd vss chopper wn=8 wp=32 l=0.5 $ Ron pole with 5 pF >= 20x loop crossover at ss_cold

* feedback chopper, crossed so the closed loop is non-inverting
xchfb outn outp fbp fbn p1_out p1b_out p2_out p2b_out vdd vss chopper wn=2 wp=8 l=0.5 $ feedback path pole >= 20x loop crossover at ss_cold

* servo injection chopper
xchhp hpp hpn cp cn p1_in p1b_in p2_in p2b_in vdd vss chopper wn=1 wp=4 l=0.5 $ slow servo path, least charge injection
.ends ccia_core
