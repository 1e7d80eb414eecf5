* bench settings shared by the decks
* servo tuning currents: fixed bench values, the same at every corner
.param itune_fast=28n
.param itune_slow=0.2n
* edges, dead time and p to pb skew of the phase drive, from the clock
* logic's transistor bench with 5 ns clock edges and trtol=1 (0.15 to 0.26 ns
* edges, 9.6 to 13.6 ns dead time, 0.10 to 0.16 ns skew over the corners)
.param tedge=1n
.param tdead=10n
.param tskew=0.3n
* edge time of the clock and reset pins in the whole-circuit benches, where
* the clock logic makes the phases
.param tclk=5n
* source impedance of every logic-level drive
.param rdrive=200
