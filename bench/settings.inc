* bench settings shared by the decks
* servo tuning currents: fixed bench values, the same at every corner
.param itune_fast=13n
.param itune_slow=0.4n
* edges, dead time and p to pb skew of the phase drive, from the clock
* logic's transistor bench with the choppers' 1.1 pF of gate load (1.2 to
* 2.4 ns edges, 10.6 to 14.8 ns dead time, 0.28 to 0.86 ns skew over the
* corners)
.param tedge=2n
.param tdead=12n
.param tskew=0.5n
* source impedance of every logic-level drive
.param rdrive=200
