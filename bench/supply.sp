supply current of the whole circuit while chopping
.include $ROOT/netlist/ccia.sp
.include $ROOT/netlist/jujchop.sp
.include $ROOT/bench/settings.inc

* supply and bias; the bias and tuning currents are drawn from vdd too
vdd vdd 0 {vdd}
iib vdd ibias 5u
iit vdd itune {itune_slow}

* sensor at mid-supply, no signal
vcm scm 0 {vdd/2}
rsp scm inp 1k
rsn scm inn 1k

.include $ROOT/bench/pins_chopping.inc

xdut inp inn outp outn clk rst_n chop_en phsel servo_hold ibias itune vdd 0 jujchop
cloadp outp 0 5p
cloadn outn 0 5p

.save i(vdd)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 50n 300u 0 200n

.control
run
* mean over ten chopper periods
meas tran ivdd avg i(vdd) from=100u to=300u
let idd_ua = -ivdd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
