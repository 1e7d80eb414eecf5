servo output noise at the chopping frequency, referred to the amplifier input

* supply, references, servo running at the slow setting
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rref vref vcm 100k
vhi hi 0 {vdd}
rhold 0 hold 200
rholdb hi hold_b 200
rp1 hi p1 200
rp1b 0 p1b 200
rp2 0 p2 200
rp2b hi p2b 200
iib ib 0 2u
.include $ROOT/bench/settings.inc
iit vdd itune {itune_slow}

* amplifier outputs at VCM through 1 kOhm and 5 pF per side
vamp vamp 0 dc {vdd/2} ac 1
rap vamp inp 1k
ran vamp inn 1k
cap_p inp 0 5p
can_n inn 0 5p

* servo, static injection chopper and Chp into a virtual ground
xservo inp inn hpp hpn hold hold_b itune vcm ib vdd 0 servo
xch hpp hpn cp cn p1 p1b p2 p2b vdd 0 chopper wn=1 wp=4 l=0.5
xchpp cp vgp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
xchpn cn vgn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2 mult=2 mf=2
rvgp vgp vref 1k
rvgn vgn vref 1k

.control
* average over 45 to 55 kHz, then scale by Chp/Cin = 0.2
noise v(hpp,hpn) vamp lin 11 45k 55k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_devices.txt all
let psd = onoise_spectrum*onoise_spectrum
let out_nv = sqrt(mean(psd))*1e9
let servo_irn_nv = 0.2*out_nv
echo "out_nv = $&out_nv"
echo "servo_irn_nv = $&servo_irn_nv"
.endc
.end
