* bench settings shared by the decks
* servo tuning currents: fixed bench values, the same at every corner
.param itune_fast=13n
.param itune_slow=0.4n
* edges and dead time of the phase drive, copied from the clock logic's drivers
.param tedge=2n
.param tdead=10n
* source impedance of every logic-level drive
.param rdrive=200
