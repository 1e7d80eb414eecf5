* CMFB estimated wire loads

.subckt cmfb_wires cmc sense vss
cwcmc   cmc   vss 5f
cwsense sense vss 3f
.ends cmfb_wires
