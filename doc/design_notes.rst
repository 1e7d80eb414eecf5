Design notes
============

Each entry is a failure met while designing the first cut, with its cause and
the fix that was taken. Figures are from schematic runs with ``signoff sim``.

Simulation set-up
-----------------

Decks run by hand gave a wrong operating point
   ngspice run without signoff's start-up file ignores the kit's
   ``.option scale`` (it needs ``ngbehavior=hsa``), so every device came out a
   million times larger. Run decks with ``signoff sim``, or copy the start-up
   file from ``build/signoff/<run>/spice/.spiceinit`` beside a deck run by hand.

Closed-loop gain was 0 dB
   The kit's ``mult`` on ``cap_mim_m3_1`` (and on MOS devices) scales only the
   mismatch term, so Cin came out equal to Cfb. Every multi-unit device now
   gives ``m=N mult=N``.

Measures failed in multi-run decks
   A ``meas`` result lives in the plot of its own analysis, and ``meas``
   cannot take ``vdb(a,b)``. The decks measure derived vectors such as
   ``db(v(outp)-v(outn))`` and copy results into control variables before the
   next analysis.

The pseudo-resistor read 1 GOhm whatever its size
   ngspice's default gmin (1e-12 S) sits across every junction. Block benches
   of the servo lower gmin; the tuned Rfb below keeps vg in place with the
   default gmin too.

Flip-flops lost their state at the extreme corners
   In the clock logic's own bench, at ngspice's default ``reltol`` of 1e-3
   and before junction areas were given, the kit's flip-flops failed to
   capture at ss_cold and ff_hot; that bench keeps ``reltol=1e-4``. In the
   whole circuit, with junction areas, the logic chops correctly at the
   default ``reltol`` at every corner (checked by counting phase edges in
   0.2 ms runs), while ``reltol=1e-4`` made the whole-circuit transient more
   than 2.5 times slower. The whole-circuit decks keep the default; a
   failing logic would show in the top bench's gain and dead time.

The start-up bench timed out
   Two 0.6 ms whole-circuit transients took longer than the bench's 15
   minutes when eight runs shared the machine. The run with the sensor common
   mode 0.2 V higher is 0.3 ms long, and the whole-circuit benches allow 45
   minutes.

The logic's transient never finished
   A 0.5 ns print step capped ngspice's time step. The bench uses 20 ns and
   leaves the step to the error estimate.

ff_hot ran at 1.8 V
   A deck's own ``.param vdd=1.8`` overrode the corner's value. Decks take
   ``vdd`` from signoff only.

The servo offset search did not converge
   A behavioural source that drives the servo's inputs until its output
   reaches a target failed in one operating point at 0.5 V with a loop gain
   of 1e4. ``servo_offset`` steps the target from zero in a DC sweep with a
   loop gain of 1e3, about 22 s a sample at tt.

A block bench found no subcircuit of Rint
   signoff supplies a cell's schematic only to decks that instantiate the
   cell by name, so a deck that uses ``servo_rint`` alone includes
   ``netlist/servo.sp`` itself.

OTA, CMFB and bias
------------------

Open-loop gain was 54 dB
   The folding node sat at 0.19 V, so the sinks were in triode. The NMOS
   cascode bias was raised (its diode lengthened from 4 to 9 um) and both
   cascodes were lengthened.

Outputs collapsed to 0.2 V
   The sink replica (W = 1 um) and the sinks (W = 21 um) fell in different
   model width bins, a 20% ratio error. Replica and sinks are now built from
   one finger width.

Output common mode moved by -69 to +98 mV over corners
   The tail's output conductance and its reference's drain voltage made the
   tail current drift with the corner. The tail and its replica are 4 um long
   and the reference has a cascode. About -25 mV remains at ss_cold.

Tail current doubled
   The tail had 80 fingers where 40 match its replica. Fixed to 40.

Pair gm was 316 uS
   The pair was widened from 160 to 640 um at L = 0.5 um.

Noise bench printed nan
   Devices with an exactly zero differential transfer (tail, CMFB, bias) give
   nan in ngspice's integrated per-device noise. The noise figure is taken
   from the spectrum, and the ranking uses the densities at 50 kHz.

Choppers, pseudo-resistors and servo
------------------------------------

Narrow mirror devices missed their ratio
   A W = 9 um nfet_01v8 carried 12 times a W = 1 um unit. Every mirror is now
   built from identical unit devices.

No signal passed Rint
   The stack devices had their gate on the chain node (pin order is d g s b).
   Corrected.

Servo output common mode was 30 to 48 mV low
   Reference diodes ran at another Vds than their mirrors, and the
   common-mode sinks were in triode at ss_cold. Each reference diode got an
   lvt device on top. About 29 mV remains at ss_cold.

Servo noise was three times its share
   The servo's folding sinks (nfet_01v8, 144 um2) gave 7.7 nV/rtHz each,
   referred to the input through Chp/Cin, so the noise row read 25.7 nV/rtHz
   at ff_hot. Every NMOS source of the servo is now a unit over 400 kOhm of
   res_high_po, the pair runs nearer weak inversion, and the PMOS sources
   carry less current: the servo's share is 4.2 to 5.0 nV/rtHz.

Servo output common mode was 29 mV low at ss_cold
   The tail was near triode and the degenerated sense pairs could not stay
   linear from 0.56 to 1.06 V at 1.62 V. The common mode is sensed with two
   8 MOhm res_high_po resistors and compared with vcm by a separate
   pfet_01v8_lvt pair. The resistors lower the integrator's DC gain to about
   54 dB.

Rint moved by a factor of 20 to 100 per 0.1 V of input common mode
   Rint's replica sat at vcm while its stacks sat at the amplifier outputs'
   common mode, and the stacks conduct as exp(Vsg / n UT). Followers on the
   servo inputs place the replica at the inputs' own level. Copying the
   summing nodes instead made the copy follow leakage times Rint, and
   averaging the inputs with 2 MOhm resistors loaded the amplifier outputs
   (gain 19.71 dB at ff_hot); neither was kept.

The slow servo corner read 207 Hz at ff_hot
   With the Rint stacks' wells at vcm, the lvt stacks carried 0.4 nA at
   zero Vsg. The wells are on vdd again, with devices of lower W/L.

A DC sweep of the servo stalled
   With the slow-setting instance present, gmin stepping stalled at every
   point. The sweep runs both instances at the fast setting.

Worst chopper Ron was off VCM
   With equal widths the worst Ron at ss_cold lay at 0.9 V, not at VCM.
   The PMOS is four times as wide as the NMOS.

The virtual ground sat at 1.39 V
   The fixed Rfb stack measured 4.4 TOhm at tt and over 1e17 Ohm at
   ss_cold, so leakage set vg: the operating point had vg at 1.39 V against
   outputs at 0.81 V, the output common mode 90 mV low and the fast servo
   corner at 46 Hz. Rfb is now a current-tuned stack (20 GOhm at tt, 41 GOhm
   at ss_cold, 5.2 GOhm at ff_hot) whose gate bias comes from the bias
   block. vg now sits within 8 mV of the output common mode at every corner.

Tuned Rfb with wells at vdd
   About 0.9 pA of gmin current per reverse-biased junction reached vg. The
   wells are tied to the stack ends and to vcm.

Tuned Rfb reference out of headroom
   A pfet_01v8 reference needs about 0.9 V of Vsg at ss_cold, above vcm.
   The references are pfet_01v8_lvt.

Rfb's reference coupled noise into vg
   With the vg-side well on vg, the reference's noise reached vg through the
   gate-to-well capacitance (4 to 6 nV/rtHz input-referred). That well is on
   vcm now.

The residual offset was 96 uV at 3 sigma
   With the servo held, the cleared integrator followed its own offset, and
   the switch that shorted its outputs together left part of it between the
   correction nodes, which Chp/Cin = 0.2 carried to the input. Mismatch runs
   with mismatch in one block group at a time showed that the servo group
   gave all of it (28 uV sigma; OTA 0.23 uV, choppers 0.49 uV). While held,
   the integrator's outputs are now disconnected and both correction nodes
   are tied to VCM: 1.7 uV at 3 sigma.

Rfb rectifies the chopped swing
   The inner node of the tuned stack cannot follow a +-0.3 V square wave, so
   the stack rectifies it. The settled shift of vg is about -10 mV at tt and
   depends on the inner node's capacitance (about -35 mV with 0.5 fF). The
   layout must keep that node small. This is recorded as an open risk.

The slow servo acted as a high-pass near 1 kHz
   Rint's stack devices shared one gate, so the device at the output end
   saw the whole swing in its Vsg and conducted as exp(V / n UT): with
   80 mVppd at 1 kHz the gain was 17.0 dB and HD3 -18 dB at tt. Each of the
   fourteen devices a side now takes its gate and well from a poly ladder
   tap at its own middle, through a diode at the tuned density, so its
   current goes as sinh of its own share of the swing. The ladder runs from
   inp to inn and carries no DC current. ``rint_sweep`` gives the figures.

Rint's conductance rose by 22% at +0.2 V
   A follower and a matched diode returned each tap's level to the wells.
   The follower's drain sat 1 V lower than the diode's and its current
   source lost current as the tap rose, so the well fell up to 20 mV below
   the tap at the input end. The diode now hangs from the tap itself and a
   matched source returns its current, at an eighth of itune, into a ladder
   of 14 MOhm a side.

The slow servo corner stayed near 300 Hz at ff_hot
   With the wells on the taps, lvt stack devices of W/L 2.75 carried more at
   zero Vsg than the slow setting asks at ff_hot, whatever itune was. The
   devices are now W = 1 um, L = 8 um, which brings that floor down about
   eightfold. The same densities leave the fast setting in moderate
   inversion at ss_cold, where the conductance falls by up to 6% at 0.2 V.

The output DC was the average of the chopper's kicks
   The integrator's DC gain with the injection chopper's 100 nA load was
   44 dB in a DC run, yet 0.5 V of correction left 7 to 10 mV between the
   summing nodes in the chopping transient. Each edge took 1 pC from the
   reservoirs, which op returned within 40 ns through the output switches.
   The step reached the summing nodes through Cint and made the amplifier
   slew, and the kicks, all of one sign at a given correction, averaged to
   several mV. A 200 kOhm resistor now spreads the recharge over
   microseconds, and 10 pF at op takes over the dominant-pole load.

Large-signal THD read -52.7 dB
   When itune steps from the fast to the slow setting, the integrator keeps
   the instantaneous value of its 1 kHz correction as a DC error (about
   -41 mV at the output at tt), which the slow servo removes over about
   11 ms. Over the 2 to 4 ms window that decay is a ramp, and its Fourier
   terms fall as 1/k, as HD2 and HD3 did. ``large_signal`` subtracts the
   line through the two period means before the Fourier integrals: THD
   -76.4 dB at tt.

Clock logic
-----------

Dead time was 6.3 ns at tt
   16 delay cells a chain left too little margin above 5 ns at ff_hot. Each
   chain has 32 cells (9.4 ns at ff_hot, 13.1 ns at tt).

Dead time was 6 ns at ss_cold in the whole circuit
   The delay chains start from the NOR outputs, ahead of the drivers, and the
   four choppers load each phase line with about 1.1 pF rather than the
   0.6 pF first assumed. Starting each chain from the driven line gave 9 ns
   at ss_cold and 14.5 ns in the clock bench with 1.1 pF, but the run that
   also moved the benches to 2 ns clock edges showed a flip-flop losing its
   state at tt (next note), so the change is not committed yet.

A flip-flop lost its state in the whole circuit at tt
   With 2 ns clock edges in the top bench, a register of the clock logic
   flipped at about 0.27 ms, the start sequence ran again and shorted the
   outputs for about 50 us (gain 18.97 dB). The same run with
   ``method=gear`` flipped too; with ``trtol=1`` it did not, at four times
   the CPU time. The committed benches use 1 ns edges and
   pass at every corner; ``reltol=1e-4`` is the known cure at 2.5 times the
   CPU time. This stays open on the pending list.

p to pb skew was 0.67 ns at tt
   The high-Vt PMOS of inv_4 and buf_4 rises slower than the NMOS falls.
   clkinv_8 and clkbuf_8 drivers bring it to 0.15 to 0.46 ns.

Synthesis used low-power and weak cells
   Yosys picked lpflow_inputiso and ``_0`` cells. They are excluded with
   ``-dont_use``.

conb_1 left an output unconnected
   hilomap used only the HI pin. The generator treats a missing known output
   pin as open and still fails on an unknown cell or an unparsed line.

Icarus reported unknown outputs that were not
   Icarus 13's ``$isunknown`` on a concatenation returns 1 with no X. The
   testbench uses a reduction XOR compared with ``1'bx``.
