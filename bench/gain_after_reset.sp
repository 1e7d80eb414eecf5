gain of a 1 kHz input right after reset release, chopping
.include $ROOT/netlist/ccia.sp
.include $ROOT/bench/settings.inc
.param trel=20u tchop=30u vpk=5m

* sensor: 1 kHz, 10 mV peak differential, 1 kOhm per side at mid-supply
vcm scm 0 {vdd/2}
vsp sp scm sin(0 {vpk} 1k)
vsn sn scm sin(0 {-vpk} 1k)
rsp sp inp 1k
rsn sn inn 1k

.include $ROOT/bench/reset_body.inc

.save v(outp) v(outn) v(p1)
* Use KLU: sparse LU takes 1.7 times as long here. KLU breaks .noise, so noise decks keep sparse LU.
.options klu
.tran 50n 1.1m 0 200n

.control
run

* outputs and one phase for the sine fit
set wr_singlescale
set wr_vecnames
wrdata reset_out.txt v(outp) v(outn) v(p1)
.endc
.end
