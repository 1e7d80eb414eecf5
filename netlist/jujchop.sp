* jujchop whole circuit
.subckt jujchop inp inn outp outn clk rst_n chop_en phase servo_hold ibias itune vdd vss
xlogic clk rst_n chop_en phase servo_hold p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b
+ vdd vss chop_clock
xccia inp inn outp outn p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd vss ccia

* estimated wire loads of the clock lines (dropped once the core is drawn)
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
.ends jujchop
