* servo handover from the fast to the slow setting
* itune falls from 28 nA to 0.2 nA over three signal periods, with the log of
* the current falling as the 1.5th power of the time since handover_start. A
* step would freeze the part of the 1 kHz signal that the fast servo tracks
* and leave it at the output as DC.
* The itune node and the stack bias settle for about 0.5 ms after the last
* point at 0.2 nA, and the servo corner moves while they do, so measurements
* start at measure_start.
.param handover_start=1m handover_stop=4m measure_start=4.5m
iit vdd itune pwl(0 28n 1m 28n 1.25m 24.86n 1.5m 20n 1.75m 15.1n 2m 10.82n
+ 2.25m 7.412n 2.5m 4.88n 2.75m 3.097n 3m 1.901n 3.25m 1.13n 3.5m 0.6524n
+ 3.75m 0.3661n 4m 0.2n)
