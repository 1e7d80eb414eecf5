residual input-referred offset, chopping, servo held
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=20u tchop=30u

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

* chopping from tchop, servo held at zero correction
.include $ROOT/bench/chopping.inc
vlo lo 0 0
vhi hi 0 {vdd}
rhold hi hold {rdrive}
rholdb lo hold_b {rdrive}

xdut inp inn outp outn p1 p1b p2 p2b p1 p1b p2 p2b rst_vg rst_vg_b hold hold_b ibias itune
+ vgp vgn vgp vgn cmc cmc vdd 0 ccia
cloadp outp 0 5p
cloadn outn 0 5p

.save v(outp) v(outn)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 20n 450u 0 100n
.control
run
* mean over 20 chopper periods, referred to the input by the gain of 10
meas tran outp_avg avg v(outp) from=50u to=450u
meas tran outn_avg avg v(outn) from=50u to=450u
let offset_uv = (outp_avg-outn_avg)*1e6/10
echo "offset_uv = $&offset_uv"
.endc
.end
