* reset release body, slow setting
* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* reset, then chopping with the slow servo running
.include $ROOT/bench/chopping.inc

* servo held and cleared until chopping starts, as the clock logic does
vhold holds 0 pwl(0 {vdd} {tchop} {vdd} {tchop+tedge} 0)
vholdb holdbs 0 pwl(0 0 {tchop} 0 {tchop+tedge} {vdd})
rhold holds hold {rdrive}
rholdb holdbs hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p
