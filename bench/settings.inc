* bench settings shared by the decks
* servo tuning currents: fixed bench values, the same at every corner
.param itune_fast=11n
.param itune_slow=0.2n
* edges, dead time and p to pb skew of the phase drive, from the clock
* logic's transistor bench with the four choppers as load (0.5 to 0.9 ns
* edges, 11.5 to 20.3 ns dead time, 0.10 to 0.26 ns skew at ss_cold and tt)
.param tedge=1n
.param tdead=10n
.param tskew=0.3n
* source impedance of every logic-level drive
.param rdrive=200
* edges of the off-chip clock and reset at the whole circuit's pins
.param tclk=5n
