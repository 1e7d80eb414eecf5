* jujchop whole circuit
.subckt jujchop inp inn outp outn clk rst_n chop_en phase servo_hold ibias itune vdd vss
xlogic clk rst_n chop_en phase servo_hold p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
+ rst_vg rst_vg_b hold hold_b vdd vss chop_clock
xccia inp inn outp outn p1_in p1b_in p2_in p2b_in p1_out p1b_out p2_out p2b_out
+ rst_vg rst_vg_b hold hold_b ibias itune vgp vgn vgp vgn cmc cmc vdd vss ccia

* estimated wire loads of the routes from the logic to the core's phase pins, one for
* each line, for up to 450 um (the core's width) at about 0.13 fF/um. The bus inside the
* core is part of its layout.
cwp1in p1_in vss 60f
cwp1bin p1b_in vss 60f
cwp2in p2_in vss 60f
cwp2bin p2b_in vss 60f
cwp1out p1_out vss 60f
cwp1bout p1b_out vss 60f
cwp2out p2_out vss 60f
cwp2bout p2b_out vss 60f
.ends jujchop
