* Chopper modulator

* Transmission gate with half-size dummies on both sides of each device.
* A dummy is gated by the complementary phase, so it takes back about half
* of the channel charge that its main device releases on the turn-off edge.
.subckt chopper_gate a b on off vdd vss wn=4 wp=8 l=0.5
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; Ron at VCM, set per instance
xmp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; Ron at VCM, set per instance

* dummies on side a
xmnda a off a vss sky130_fd_pr__nfet_01v8_lvt w={wn/2} l={l} ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58} ; half of xmn
xmpda a on a vdd sky130_fd_pr__pfet_01v8_lvt w={wp/2} l={l} ad={wp*0.145} as={wp*0.145} pd={wp+0.58} ps={wp+0.58} ; half of xmp

* dummies on side b
xmndb b off b vss sky130_fd_pr__nfet_01v8_lvt w={wn/2} l={l} ad={wn*0.145} as={wn*0.145} pd={wn+0.58} ps={wn+0.58} ; half of xmn
xmpdb b on b vdd sky130_fd_pr__pfet_01v8_lvt w={wp/2} l={l} ad={wp*0.145} as={wp*0.145} pd={wp+0.58} ps={wp+0.58} ; half of xmp
.ends chopper_gate

.subckt chopper ip in op on p1 p1b p2 p2b vdd vss wn=4 wp=8 l=0.5
* phase 1, straight through
xs1p ip op p1 p1b vdd vss chopper_gate wn={wn} wp={wp} l={l}
xs1n in on p1 p1b vdd vss chopper_gate wn={wn} wp={wp} l={l}

* phase 2, crossed
xs2p ip on p2 p2b vdd vss chopper_gate wn={wn} wp={wp} l={l}
xs2n in op p2 p2b vdd vss chopper_gate wn={wn} wp={wp} l={l}
.ends chopper
