* chopping phase drive for block benches
* All gates conduct and vg is shorted until trel, vg is released at trel,
* and chopping starts at tchop in phase 2; each phase lasts 10 us.
* The high levels are taken from the supply node, so that a supply ramp
* carries the reset state with it.
vp1 p1s vdd pulse(0 {-vdd} {tchop} {tedge} {tedge} {10u+tdead-tedge} 20u)
vp1b p1bs 0 pulse(0 {vdd} {tchop+tskew} {tedge} {tedge} {10u+tdead-tedge} 20u)
vp2 p2s vdd pulse(0 {-vdd} {tchop+10u} {tedge} {tedge} {10u+tdead-tedge} 20u)
vp2b p2bs 0 pulse(0 {vdd} {tchop+10u+tskew} {tedge} {tedge} {10u+tdead-tedge} 20u)
vrst rsts vdd pwl(0 0 {trel} 0 {trel+tedge} {-vdd})
vrstb rstbs 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rp1 p1s p1 {rdrive}
rp1b p1bs p1b {rdrive}
rp2 p2s p2 {rdrive}
rp2b p2bs p2b {rdrive}
rrst rsts rst_vg {rdrive}
rrstb rstbs rst_vg_b {rdrive}
