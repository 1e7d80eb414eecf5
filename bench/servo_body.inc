* servo transient body, fast setting
* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_fast}

* chopping from tchop, servo running
.include $ROOT/bench/chopping.inc
vlo lo 0 0
vhi hi 0 {vdd}
rhold lo hold {rdrive}
rholdb hi hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

