Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
was taken. Figures are from runs with ``signoff sim``, on the schematic unless
an entry says the extracted core.

Simulation set-up
-----------------

A gain fit over half a period moved by 0.1 dB
   Fitting a 1 kHz sine, an offset and a drift over 0.5 ms of the
   transient gave 19.77 to 19.85 dB for one run, depending on the window,
   because the third harmonic and the settling after reset are not
   orthogonal to the fit over half a period. The fit script refuses a window
   shorter than one period, and the top and gain_after_reset benches fit
   exactly 1 ms.

The whole-circuit transient took 31 CPU minutes at tt
   With the sparse LU solver, the top bench (1.1 ms) took 31 minutes on a
   machine running four other simulations. The kit cells of the clock logic
   dominate the matrix. ``.options klu`` in the transient decks cut a 0.1 ms
   whole-circuit run from 169 s to 84 to 98 s with the same supply current
   (86.71 uA); ``method=gear`` (126 s) and ``trtol=20`` (107 s) were slower
   than KLU alone. The noise decks keep sparse LU, because KLU breaks
   ``.noise``.

A planted fault stopped applying after a comment change
   The OTA's device comments were brought to the 3 uA bias, and the
   ``ota_swing_lost`` patch, whose context includes those comments, no
   longer applied, so the fault check ended in an error in CI. The patch is
   now made against the present netlist, and all four patches in
   ``tests/faults`` pass ``git apply --check`` on it.

The start-up bench ran the clock logic for 10 minutes
   The start-up row is the analog's, and the logic is covered by the top and
   supply benches. ``startup`` now runs ccia with the block phase drive,
   whose levels follow the supply ramp, and releases vg and starts chopping
   about when the logic does (20 and 30 us after the reset input rises).
   It takes 44 s at tt and settles in 49.2 us, as the whole circuit did.

Decks run by hand gave a wrong operating point
   ngspice run without signoff's start-up file ignores the kit's
   ``.option scale`` (it needs ``ngbehavior=hsa``), so every device came out a
   million times larger. Run decks with ``signoff sim``, or copy the start-up
   file from ``build/signoff/<run>/spice/.spiceinit`` beside a deck run by hand.

Closed-loop gain was 0 dB
   In the kit's combined models, which signoff simulates, ``mult`` on
   ``cap_mim_m3_1`` (and on MOS devices) scales only the mismatch term, so Cin
   came out equal to Cfb. ``m=N`` multiplies the instance. The kit's separate
   ngspice model of ``cap_mim_m3_1`` (libs.ref) scales its mismatch with
   ``mf`` instead, so every multi-unit capacitor gives ``m=N mult=N mf=N`` and
   gets the sigma of N units under either model. The combined models divide
   the capacitor's mismatch term by sqrt(w l mult), the libs.ref model by
   sqrt(w l mf), as their files read.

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
   capture at ss_cold and ff_hot. With junction areas, the logic chopped
   correctly at the default ``reltol`` in the whole circuit at every corner
   (phase edges counted in 0.2 ms runs), while ``reltol=1e-4`` made the
   whole-circuit transient more than 2.5 times slower. The whole-circuit
   decks keep the default tolerances; the clock bench, which times the
   delay chain, runs with ``trtol=1`` (see Clock logic). It counts
   restarts and wrong phase edges.

The clock bench stopped in its supply ramp
   With the four choppers on the phase lines, a supply ramp from zero
   stopped the transient (timestep too small) at 0.2 us at ff_hot with
   ``.options klu`` and at 0.4 us at ss_cold without it. The clock bench now
   starts from an operating point with reset asserted and uses the sparse LU
   solver. At ff_hot, gmin stepping fails in that operating point and the
   run counted three restarts of the start sequence with 1 ns edges from a
   PULSE source; a supply ramp with sparse LU gave the same three. With the
   clock written as a segmented PWL (see "Registers lost their state at
   some clock edges") the ff_hot run with 5 ns edges chops correctly.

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

The gain bench passed with the feedback chopper wired straight
   With CH_fb wired straight the main loop feeds back with the wrong sign,
   yet the .ac gain read 20.06 dB at tt, because the operating point of the
   reversed loop is its metastable centre, where the magnitude is still
   Cin/Cfb. Only the phase (180 deg at 1 kHz) showed it. The ``gain`` bench
   now signs its figure by the in-phase part of the response, so the
   reversed loop reads -20.06 dB.

The core gain and servo corner passed with a wrong feedback sign
   ``core_gain`` read 20.04 dB with ``chfb_straight.patch`` applied, for the
   reason above, and ``servo_corner`` read a fast corner of 572 Hz at tt
   with hpp and hpn swapped at the servo's outputs (positive feedback). A
   reversed servo puts the high-pass pole in the right half plane, so its
   magnitude looks like a corner while its phase lags the midband's by
   about 45 deg at the -3 dB point instead of leading by 45 deg.
   ``core_gain`` now signs its gain as ``gain`` does, and ``servo_corner``
   prints each corner with the sign of the phase lead at it. With the
   faults applied the core reads -20.03 to -20.05 dB and the fast corner
   -572, -556 and -550 Hz at tt, ss_cold and ff_hot (``signoff sim`` of
   ``core_gain`` on the extracted core and of ``servo_corner`` on a patched
   copy). The design reads 19.93 to 19.96 dB and 603, 574 and 635 Hz.

The gain after reset missed 19.7 dB on one mismatch sample
   The ``gain_after_reset`` bench ran the servo through reset, which the
   clock logic never does. The integrator then started from its own offset
   times its DC gain, and CH_hp turned that into -45 to +120 mV of output DC
   on the mismatch samples, whose first 60 us pulled the 1 kHz fit (19.68 dB
   on one sample). The bench now holds and clears the servo until chopping
   starts, as the logic does: the output DC stays within 4 mV and the
   samples read 19.74 to 19.84 dB.

A held servo tripled the Newton iterations
   With the hold source stacked on the supply node (as the phase sources
   are, to follow a supply ramp), the reset-release transient took 8.6
   Newton iterations per time point against 2.0 with the source referred to
   ground, for the same waveforms to 0.1 mV. Benches without a supply ramp
   refer the hold source to ground.

OTA, CMFB and bias
------------------

Two bias devices had one name
   The reference cascode and the first device of the Rfb bias string were
   both ``xmr1``. The string is ``xmq1`` to ``xmq4`` now. The gain bench gives
   the same 19.97 dB at tt before and after.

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

Output common mode spread 33 mV sigma under mismatch
   The CMFB mirrors its sensed current, not the difference between sensed
   and reference current, into the OTA's steered sinks. Every error in that
   current, and every imbalance between the OTA's tail, sinks and sources,
   therefore moves the output common mode by the error over the loop's
   transconductance (about 0.37 V per unit of relative error in the CMFB).
   Mismatch runs of ``bench/output_cm.sp`` with one device group at a time
   (30 samples at tt) gave, in mV sigma: the OTA's bias chain 21.5 (tail
   replica xmpt0 17, its 1 uA mirror xmnb1 13), the CMFB's tail bias 20.4
   (tail diode xmni0 18.7), the CMFB tails 9.2, its loads and output mirror
   6.4, the bias block 5.4, and under 2.3 for the pairs, sinks, cascodes and
   sources. The CMFB's tail bias devices and tails now have 16 times the area
   at the same W/L, and the steered sinks carry 12 of the 25 uA instead of 8,
   which divides the OTA's own imbalance by 1.5. The spread is 17.9 mV sigma
   at tt and 21.0 mV at ss_cold (30 samples), still over the 25 mV that
   3 sigma may take. The largest remaining terms at tt (12 samples each) are
   the tail replica xmpt0 (10.8 mV), its mirror xmnb1 (9.4 mV), the CMFB's
   sense diode xmpa (6.0 mV) and the bias block's ratio of ib_ota to ib_cmfb
   (5.1 mV). Larger copies of xmpt0 and xmnb1 need more fingers of the same
   length, which costs current beyond the OTA's 56 uA.

A longer tail replica moved the output common mode by 130 mV
   A tail replica of 28/7 um and a tail mirror of 3.5/14 um, each at its
   original W/L with three times the area, shifted the nominal output common
   mode to +131 mV at ss_cold and +94 mV at ff_hot. The tail fingers are 4 um long and the sink unit
   8 um, and the ratio does not hold across lengths. Both keep the length
   of the devices that they copy.

Steering twice the share cost common-mode phase margin
   With the steered sinks at 16 of the 25 uA, the common-mode phase margin
   fell to 54.1 degrees at ff_hot, because the larger gate area on cmc
   brings its pole near the doubled crossover. Twelve of the 25 uA keeps
   65.6 degrees at ff_hot.

The CMFB now integrates the difference of sensed and reference current
   The output common mode no longer depends on the OTA's current ratios.
   xmpc copies the sensed current into cmc and xmpd copies the reference
   current into the diode xmnd, whose gate voltage reaches xmnc through
   Rg (xrg, about 1.6 MOhm). At DC xmnc sinks the reference copy, cmc is a
   high-impedance node, and the loop settles where the sensed and reference
   currents are equal, so the remaining error is the CMFB's own offset
   (mirror ratios and pairs, about 0.22 V per unit of relative current
   error). Above the zero of Rg and Cg (xcg, about 4 pF, near 25 kHz) the
   gate of xmnc follows cmc, xmnc acts as the diode it was, and the loop
   keeps its former crossover. xmnc and xmnd have two sink fingers to
   lower that crossover, and the four CMFB loads have four times the area
   (8/8 um) for the mirror ratios. ``bench/blocks/cmfb_dc.sp`` now holds
   the forced cmc at the closed loop's level and measures the CMFB's output
   current, because cmc has no DC level of its own. Figures on the schematic
   (``signoff sim --schematic``, seed 1):

   =====================  ==========  ===========  ==========
   Figure                 tt          ss_cold      ff_hot
   =====================  ==========  ===========  ==========
   out_cm mean, sigma     1.6, 4.0    1.7, 4.9
   out_cm at 3 sigma      -10 to 13   -13 to 16
   out_cm nominal         0.8         0.8          0.8
   CM phase margin        66.3        72.9         61.6
   gain                   19.95       19.96        19.93
   noise                  18.3        16.4         21.3
   =====================  ==========  ===========  ==========

   The output common mode is in mV (30 samples), the margin in degrees,
   the gain in dB and the noise in nV/rtHz. Before the change the spread
   was 21.1 mV sigma at tt with the same seeds. At ss_cold the CMFB's output
   current stays within 10 mV of linear up to 0.39 V of differential swing
   (0.53 mV error at 0.25 V). The reference copy adds 2 uA (88.7 uA from
   the supply at tt). These figures are from the schematic. On the drawn
   core, which has the new devices, the extracted netlist gives 0.88 mV
   nominal at tt and 63.2 degrees of common-mode margin at ff_hot.

Miller capacitors from the outputs to cmc left no clean crossover
   With 1 pF from each output to the high-impedance cmc, the common-mode
   loop gain in ``cmfb_dc`` flattened near -4 dB above 1 MHz and the
   crossover measure failed. The lead through Rg and Cg replaced them.

The first lead zero cost common-mode phase margin
   With Rg at 800 kOhm and Cg at 2 pF (zero near 100 kHz) the margin was
   48.5 degrees at ff_hot, and 56.5 degrees with Rg at 1.6 MOhm. One more
   finger on xmnc and xmnd brought 62.3 degrees. Loads of 8/8 um cost 7.5
   degrees through the sense node, which Cg at 4 pF gave back (61.6). With
   only xmpb and xmpd enlarged, ss_cold gave 7.5 mV sigma (-21 to +24 mV
   at 3 sigma), too close to the limit.

HD3 was -57 dB in the main path with the servo held
   The held servo's input stacks (Rint) stay connected to the outputs and
   conduct as exp(V / n UT) into the cleared integrator, so the outputs carry
   a load current that rises steeply with the swing. With 80 mVppd at
   1 kHz, chopping, at tt, HD3 is -56.8 dB as built and -107 dB with the
   servo inputs moved to vcm in a scratch copy. A linear 20 GOhm in place of
   Rfb left HD3 at -57.8 dB in a static phase, and the OTA's open-loop DC
   gain falls by only 4% at 0.4 V differential. The chopper edge glitch
   (up to 0.18 V for 0.3 us at the peak) costs gain but scales with the
   level. The fix belongs to Rint's linearisation in the servo.

The noise stretch goal was missed at ff_hot
   The noise row read 22.4 nV/rtHz at ff_hot against the stretch goal of
   20 nV/rtHz (19.1 at tt, 16.8 at ss_cold). At 50 kHz the servo's two
   isolation resistors gave 5.4 nV/rtHz each, referred to the input, and
   the OTA's pair, folding sinks and sources the rest. The OTA's bias from
   the bias block is now 3 uA instead of 2 uA, which runs the whole OTA at
   1.5 times its unit currents (tail 60 uA, sources 7.5 uA) and makes no
   change to the drawn core. The noise row then reads 16.7, 14.9 and
   19.4 nV/rtHz at tt, ss_cold and ff_hot, the supply current at tt rises
   from 89.1 to 116.8 uA, the common-mode loop's phase margin at ff_hot
   falls from 63.2 to 61.2 deg, and the whole circuit's gain rises by
   0.04 dB. The transistors' large-signal THD at tt rises from -83.7 to
   -77.0 dB, now set by the second harmonic (HD2 -78.5 dB).

The OTA's output sources had 54 mV beyond vdsat at ff_hot
   The ``headroom`` bench gave xmp3 and xmp4 67, 75 and 54 mV of vds -
   vdsat at rest at tt, ss_cold and ff_hot, and 50 mV at ff_hot with the
   outputs at +-0.2 V per side. Their vsd is the Vsg of the cascode bias
   diode xmpc0 less that of the cascodes xmp5 and xmp6. xmpc0 is now L = 5
   instead of 4, which gives the sources 119 to 127 mV at rest and 112 mV
   or more at the swing ends, and leaves the cascodes 57 to 75 mV at the
   swing ends. With this change and the servo's below, gain, loop, noise
   and core_gain moved by under 0.02 dB, 0.1 deg and 0.1 nV/rtHz.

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

The kick resistors raised the noise to 23.6 nV/rtHz at ff_hot
   The 200 kOhm resistor between each integrator output and its 20 pF
   reservoir is a noise source at hpp, low-passed only at 40 kHz, and Chp/Cin
   refers it to the input: 7.7 nV/rtHz per side at 50 kHz at ff_hot, and
   24.0 nV/rtHz in all at ff with 1.62 V and 85 C. The resistors are now
   400 kOhm into 40 pF reservoirs, a 10 kHz corner: 21.3 nV/rtHz at ff_hot,
   with 3.16 mV of output DC at +100 mV and ff_hot (3.11 mV before) and a
   fast corner of 570 Hz at tt and 455 Hz at ss, 1.62 V, 85 C (schematic).

Large-signal THD read -52.7 dB
   When itune steps from the fast to the slow setting, the integrator keeps
   the instantaneous value of its 1 kHz correction as a DC error (about
   -41 mV at the output at tt), which the slow servo removes over about
   11 ms. Over the 2 to 4 ms window that decay is a ramp, and its Fourier
   terms fall as 1/k, as HD2 and HD3 did. ``large_signal`` subtracts the
   line through the two period means before the Fourier integrals: THD
   -76.4 dB at tt.

The servo's transient corner sits below its .ac corner
   After a 10 mV sensor DC step the output decays with a time constant of
   301 us at tt, a corner of 528 Hz, against 572 Hz from ``servo_corner``.
   At every chopper edge Chp's bottom plate takes its charge from a 40 pF
   reservoir, which recharges through 400 kOhm with a time constant of
   about 17 us, longer than the 10 us half period, so the injected
   correction is a few percent short of the servo's output. With 100 kOhm
   (4.2 us) the transient gives 574 Hz against 606 Hz from .ac, 5.3% apart;
   the rest comes from the .ac figure, whose fast-setting response peaks by
   0.15 dB near 4 kHz, so its -3 dB point sits higher than a first-order
   corner's would. At ff_hot, the corner that the design review names, the
   two agree within 4.8% (605 against 636 Hz); at ss_cold they are 6.2%
   apart (562 against 599 Hz). With Cint at 10 pF and 28 nA at the fast
   setting the figures are 4.6% at ff_hot (605 against 633 Hz), 5.1% at tt
   and 5.8% at ss_cold.

The servo's output noise reaches the signal band
   In a static phase the servo's output noise at 1 kHz, referred to the
   input, is 28.8 nV/rtHz at tt (running minus held, slow setting). While
   chopping, CH_hp and CH_out carry that noise to the output in the signal
   band just as the static phase does, so the row's estimate at 45 to 55
   kHz, where the reservoirs filter it, leaves it out. The 400 kOhm
   isolation resistors gave 23 nV/rtHz of it (Chp/Cin times their thermal
   noise). They are now 100 kOhm, which still spreads the reservoirs'
   recharge over 4 us: the servo path gives 21.1 nV/rtHz at 1 kHz and 13.4
   nV/rtHz at 5 kHz, the servo amplifier's phase margin rises from 60.6 to
   65.5 deg, output DC at +-100 mV stays within 1.7 to 2.5 mV, and the
   row's estimate rises from 21.4 to 22.4 nV/rtHz at ff_hot. What is left at
   1 kHz is mostly Rint's own noise integrated on Cint at the slow setting,
   which only a larger Cint with a smaller Rint would lower. A trial with
   Cint at 10 pF a side and both itune settings doubled (22 and 0.4 nA), run
   on a scratch copy and not taken, gave 17.5 nV/rtHz at 1 kHz and
   12.8 nV/rtHz at 5 kHz (``servo_noise_inband`` at tt): a sixth less, for
   10 pF more MIM capacitance a side, a fast corner down to 491 to 535 Hz,
   and a fast tuning current above the 20 nA range in use.

   The same bench at ff_hot gave 42.7 nV/rtHz at 1 kHz, and 41.3 to 42.7
   nV/rtHz for a slow itune of 0.05 to 0.2 nA: at 85 C the stack devices
   conduct at zero bias, so Rint no longer follows itune at the slow setting
   and its noise current is fixed there. Only a larger Cint lowers that
   part. Cint is now 10 pF a side with the slow itune left at 0.2 nA, so
   the slow corner halves (7.2 to 39.8 Hz). Doubling the fast itune to
   22 nA left the fast corner at 491 to 535 Hz over the corners but at
   403 Hz at ff with high passives and 411 Hz at ss at 1.62 V and 85 C,
   under the 440 Hz that the crossings hold, because Rint's conductance
   grows more slowly than its tuning current; at 28 nA it is 572 to 633 Hz
   over the corners and 474 Hz at the lowest crossing. The servo path then
   gives 16.1, 14.1 and 25.0 nV/rtHz at 1 kHz at tt, ss_cold and ff_hot
   (from 21.1, 17.6 and 42.7), and at 5 kHz 12.7, 11.1 and 14.2 nV/rtHz,
   most of which is the isolation resistors'. With 22 nA at the fast setting, output DC at
   +-100 mV was 1.78 to 2.31 mV, the servo amplifier's phase margin
   63.6 deg at worst, and the large-signal THD -84.1, -71.1 and -66.7 dB
   at tt, ss_cold and ff_hot (from -76.7, -70.4 and -61.8), because the
   lower slow corner also slows the drift that the THD window takes as a
   line.

Large-signal THD at ff_hot is partly the drift removal
   With Cint at 5 pF the slow corner sat near 80 Hz at ff_hot, so the
   correction frozen at the change of setting decayed with a time constant
   of about 1.7 ms, curved over the 2 ms window that ``large_signal`` takes
   as a straight line. With 100 kOhm isolation the bench read -61.8 dB
   (HD2 -62.7 dB). Fitting the same waveform with an exponential drift and
   harmonics 1 to 5 gave -63.7 dB, with HD2 at -64.5 dB, so about 2 dB of
   the figure was the line and the rest a second harmonic whose source is
   not isolated. Halving the slow corner (Cint 10 pF) took it to -67.1 dB,
   and the OTA at 3 uA to -66.1 dB. The bench keeps the line, which errs on
   the pessimistic side.

The servo's sinks had 20 to 71 mV beyond vdsat
   The ``headroom`` bench gave the first-stage sinks xml1 and xml2 31 mV at
   rest at ff_hot and 20 mV at full correction, every degenerated unit
   66 to 71 mV at every corner, and the common-mode tail xmct 95 mV at
   ss_cold. The first-stage drains sit one lvt diode Vgs above ground, of
   which the 50 kOhm degeneration takes 0.2 V, and a unit's margin under an
   lvt cascode on its own gate is the gap between the two thresholds less
   the cascode's overdrive. The first-stage diodes and their cross-coupled
   devices are now nfet_01v8 of the same size, the lvt cascodes (and the
   diodes that copy them) are W = 16 instead of 4, and the common-mode pair
   is L = 0.5 instead of 1. Every unit then keeps 114 mV or more at rest
   and 102 mV at full correction, xml1 and xml2 129 mV or more. The servo
   amplifier's phase margin is 62.5 to 65.9 deg, and the servo offset row
   reads -2.74 to 2.88 mV (it read -2.43 to 2.90 mV). Diodes of W = 4,
   L = 8 took the phase margin to 50.9 deg at tt and were dropped.

Rint's input-end sinks leave saturation at the fast setting
   At the fast setting each Rint cell's lvt diode needs 0.61 V of Vsg at
   3.4 nA at ss_cold, so with an output at its 0.61 V low peak the gate
   node, which is the drain of the cell's sink, sits about 25 mV above
   ground. The first cells' sinks then read -5.8 mV of margin. The signal
   is measured at the slow setting, where the same sinks keep 183 mV.

   Three changes were tried on a scratch copy of the cell and none was
   taken:

   1. Lower density in xd and xr with their ratio kept, either wider
      (W = 8, L = 8) or shorter (W = 1, L = 2).
   2. Density graded along the stack: W = 12, 8, 6, 4, 3 and 2 in the six
      cells next to the input and W = 1 in the other eight, L = 8
      throughout.
   3. Sinks and their reference (xsnk, xmt1, xmt2) of nfet_01v8_lvt.

   ``headroom``, ``servo_corner``, ``rint_sweep`` and
   ``servo_noise_inband`` were run at the three corners, ``servo``,
   ``servo_loop`` and ``servo_offset`` at tt and ff_hot (the offset at tt
   only):

   =============================== ============== ============== ============== ============== ==============
   Figure                          Cell as is     W = 8, L = 8   W = 1, L = 2   Graded         lvt sinks
   =============================== ============== ============== ============== ============== ==============
   Fast margin at ss_cold (mV)     -5.8           50.3           65.6           66.9           -3.2
   Fast corner (Hz)                603/574/635    787/737/857    580/497/711    643/598/691    485/393/561
   Slow corner, tt and ff_hot (Hz) 7.4/39.9       7.8/124        6.3/155        7.4/51.2       8.1/40.6
   Fast chord/incremental, tt (%)  2.0/3.2        4.1/7.6        2.3/4.8        13.2/25.0      5.5/12.0
   Same at ss_cold (%)             6.1/16.7       8.0/15.0       4.3/6.9        11.5/20.2      7.8/17.0
   Same at ff_hot (%)              1.8/3.7        2.5/4.7        2.4/5.0        14.5/28.2      4.7/10.2
   Slow chord/incremental, tt (%)  1.2/2.0        1.7/2.7        4.8/9.7        4.6/9.6        3.2/6.0
   Servo noise at 1 kHz (nV/rtHz)  16.9/15.0/25.5 18.8/16.2/39.1 16.3/14.5/39.0 16.9/14.9/27.5 17.0/15.0/25.7
   Output DC at +-100 mV (mV)      2.04           2.46           1.86           2.00           2.02
   Servo phase margin (deg)        62.5           62.6           62.4           62.5           62.4
   Servo offset, 3 sigma (mV)      2.88           2.88           2.88           2.88           2.88
   =============================== ============== ============== ============== ============== ==============

   Three figures in a cell are tt, ss_cold and ff_hot. Output DC and phase
   margin are the worse of tt and ff_hot. The lvt sinks' margin comes from
   a scratch copy of ``headroom`` that reads their model.

   Both lower densities lift the gate node enough, but they raise Rint's
   floor at the slow setting at ff_hot. There each diode is fed 25 pA,
   which it carries at only 5.5 mV of Vsg (an operating point of one stack
   side), where its current is limited by its equally small Vsd. A
   diode-connected device cannot go to a negative Vsg, so the stack devices
   beside it conduct at that bias whatever itune is, and that conduction
   grows with W/L. The slow corner at ff_hot went from 39.9 Hz to 124 and
   155 Hz and the servo's in-band noise there from 25.5 to 39 nV/rtHz.

   The graded stack keeps the floor near its present value, but cells of
   unequal conductance no longer divide the swing as the ladder does. The
   taps then leave the devices' middles and the chord deviation at the fast
   setting rises to 11 to 15% (72% at the slow setting at ff_hot). A split
   of itune that differs from cell to cell would unbalance the cells in
   the same way, so it was not run.

   The lvt sinks gained 2.6 mV, because a sink in weak inversion has a
   vdsat set by UT rather than by its threshold (30.5 mV against 30.9 mV at
   ss_cold). Their copies of itune also changed Rint, and the fast corner
   fell to 393 Hz at ss_cold.

   The cell is kept. Lifting the gate node at ss_cold without raising the
   floor at ff_hot needs a reference that stays saturated at a negative
   Vsg, which a diode cannot do. ``headroom`` therefore judges Rint at the
   slow setting and prints the fast setting's margin as
   ``headroom_swing_fast_mv``.

The step to the slow setting left the tracked signal as output DC
   At the fast setting the servo follows part of the 1 kHz signal, and a
   step of itune from 28 nA to 0.2 nA froze the value that it held at that
   instant. ``large_signal`` read -59.5 mV of output DC at +100 mV at tt,
   and -57.6 to -78.6 mV on 4 mismatch samples of either sign, which the
   slow servo takes tens of milliseconds to remove. itune now falls over
   three signal periods once the fast servo has settled
   (``bench/handover.inc``): 28 nA until 1 ms, then down to 0.2 nA at 4 ms,
   with the log of the current falling as the 1.5th power of the time, in
   12 PWL segments. A first-order servo loop, worst over the signal's
   phase, leaves 22 mV of the 400 mV output after a geometric ramp over
   2 ms, 5.7 mV after one over 3 ms, and 0.7 mV after the 1.5th power over
   3 ms, which holds the corner high for longer so that the servo still
   removes what the early part of the ramp leaves. On the extracted core
   ``large_signal`` now reads 3.5 to 4.2 mV of output DC at the three
   corners, with the sign of the sensor DC, which is what the servo's finite
   DC gain leaves. On 4 mismatch samples at tt it reads 1.96 to 6.04 mV at
   +100 mV and -6.81 to 0.10 mV at -100 mV.

The servo's tuning bias settles after itune stops moving
   At 0.2 nA the itune node, which carries the gates of the Rint cells'
   sinks, settles for about 0.5 ms at tt and 1 ms at ff_hot after itune
   stops moving, and the servo corner moves while it does. A window that
   starts within that time reads a second harmonic. Copies of
   ``large_signal`` at +100 mV were run to 8.5 or 10 ms and measured with
   the bench's line and Fourier terms over windows that start every 0.5 ms.
   At tt, with the ramp ending at 4.5 ms, the window from 4.5 ms read
   -69.3 dB of THD (HD2 -71.9 dB), and every window from 5.0 ms on -82.2 to
   -82.8 dB. The step at 1.6 ms that the bench used before did the same at
   ff_hot: its window from 2 ms read -66.7 dB (HD2 -67.3 dB), the -66.1 dB
   of ``make large-signal``, and the window from 2.5 ms -74.9 dB (HD2
   -76.3 dB). This settling, not the amplifier, was the second harmonic at
   ff_hot that the entry above could not place. The bench and the model now
   measure from ``measure_start``, 0.5 ms after the ramp ends, where
   ``large_signal`` reads -73.3 to -80.5 dB at the three corners and both
   signs. At ss_cold every window from 4.5 ms to 6.5 ms reads -74.7 to
   -75.0 dB, so the -73.3 dB there is the amplifier's own distortion, with
   HD2 and HD3 near -77 dB.

Clock logic
-----------

Dead time was 6.3 ns at tt
   16 delay cells a chain left too little margin above 5 ns at ff_hot. Each
   chain has 32 cells (9.4 ns at ff_hot, 13.1 ns at tt).

Two delay chains set most of the whole circuit's CPU time
   With a chain behind each NOR of the cross-coupled pair, the 64 delay
   cells were 512 of the logic's 996 MOSFETs, and at each select edge the
   two chains rippled one after the other. In a 100 us run of the whole
   circuit at tt, 120 of the 210 time points of a clock period fell in the
   50 ns after the rising edge, and the top bench took 1062 s at tt on an
   otherwise idle machine (26,252 time points, 141,801 iterations). One
   chain of 32 cells now delays the select itself: phase 1 is on while the
   select and the delayed select are both low, phase 2 while both are high,
   so each phase turns off on the select edge and the other turns on a chain
   delay later, in both directions. Run side by side, the same 100 us took
   39 s of transient analysis against 63 s. The chain ripples up in one
   direction and down in the other, so the two dead intervals differ: the
   clock bench with ``trtol=1`` gives 12.9 and 13.2 ns at tt, 9.5 and 11.5 ns
   at ss_cold and 9.4 and 9.5 ns at ff_hot, still at least 8 ns at ss_cold.
   The SPICE generator also merges the parallel fingers of a kit cell into
   one instance with ``m``, which takes the four clkinv_8 and clkbuf_8
   phase drivers from 80 devices to 8. With both changes the top bench at
   tt took 556 s (21,787 time points, 100,159 iterations), and with a step
   limit of 400 ns instead of 200 ns 512 s, the two run side by side; the
   gain moved by 0.0003 dB (19.7856 and 19.7859 dB), so the top bench takes
   400 ns.

Dead time was 6 ns at ss_cold in the whole circuit
   The delay chains start from the NOR outputs, ahead of the drivers, and
   the four choppers load each phase line with about 1.1 pF rather than the
   0.6 pF first assumed, so the slow fall of the line comes out of the dead
   time. Chains of 40 cells started from the driven gate lines (p1 and p2)
   gave 11.5 ns at ss_cold and 20.3 ns at tt in the clock bench with 1 ns
   edges, and 14 ns at ss_cold and 21 ns at tt in the top bench with 5 ns
   edges on the synthesised netlist, but see the next entry. The 6 to 7 ns
   was partly the simulator's: at the default ``trtol`` of 7 the clock
   bench's dead time at ss_cold reads 7.4 to 13.2 ns from one interval to
   the next with the 32-cell chains, against 11.5 to 11.6 ns with
   ``trtol=1`` and 11.3 ns with ``trtol=1`` and ``reltol=1e-4``. The chains
   stay at 32 cells, and the clock bench, which times the dead time, runs
   with ``trtol=1``.

The routed logic restarted with 5 ns clock edges
   With 40 delay cells a chain and 5 ns clock edges written as ten segments,
   the top bench passed at tt and ss_cold on the synthesised netlist. On the
   routed netlist, in two CI runs, the whole circuit ran its start sequence
   again at tt: at 251 and 441 us with the chains started from the NOR
   outputs (19.57 dB), and at 271 us and between 401 and 521 us with the
   chains started from the driven gate lines (18.06 dB). The driven-line
   chains also put the gate NORs and line drivers inside the dead-time
   loop, which OpenSTA breaks at p1_gate A to Y whatever arcs the SDC
   disables, leaving the select path to p1 untimed. The logic and the
   whole-circuit benches went back to 32 cells from the NOR outputs and 1 ns
   clock edges. The upsets came from the clock source in the benches, not
   the logic (next entry); with the clock written as described there, the
   32-cell logic passes the top bench with 5 ns edges at every corner.

Registers lost their state at some clock edges
   With 2 ns clock edges in the top bench a register flipped at about
   0.27 ms (18.97 dB at tt). With 5 ns edges written as ten segments the
   routed logic ran its start sequence again at 251, 271 and 441 us at tt,
   and at ss_cold p1 rose 20 ns early at 1091 us. With 1 ns edges the CI run
   of the 32-cell logic read 19.30 dB at tt: enable_d fell to 0.09 V for
   0.7 ns at the clock edge at 311 us and the sequence restarted. In the
   clock bench, 10 ns edges never left the start sequence and a single 5 ns
   ramp failed at ss_cold.

   There are two causes, both in the simulation of the clock source. A rerun
   of the top bench that saved the registers shows the first step after the
   clock edge at 216 of 220 edges is 100 ps, a tenth of the 1 ns ramp, but
   312.5 ps at 271, 311 and 1091 us and 9.6 ns at 31 us: the edges where the
   upsets were seen. ngspice's PULSE source finds its place in the period
   with floor(); a time point that lands a rounding error (about 5e-20 s)
   before an edge counts as the end of the previous period, so the end of
   the ramp is not set as a breakpoint and the step across the edge is a
   tenth of the step before it. The ten-segment PWL of the 5 ns runs repeated
   from the start of its rising edge (``r=1u``) and met the same rounding at
   each repeat. Second, with every breakpoint kept, a single 5 ns ramp is
   crossed in steps of 0.5 to 2 ns, while clk_buf's own edge is 0.25 ns and
   the flip-flops' internal clock edges are 60 ps. Within such a step a
   master latch closes while its keeper shares charge with a floating node
   of its stack (a_651_413 of dfrtp_1, lifted to 1.98 V by the clock), and
   the solution lands in the wrong state: the clock bench with one 5 ns
   ramp restarts 12 times in 170 us at tt.

   Fix: every bench that clocks the logic (top, supply and the clock bench)
   writes the clock as a PWL that repeats from a point in the quiet low
   phase, with each edge as five collinear segments, so the edge's
   breakpoints come from inside the period and every fifth of the ramp is
   one. With that source the clock bench chops correctly with 5 ns edges at
   tt, ss_cold and ff_hot and with 10 ns edges at tt, and the top bench with
   one-segment 1 ns edges took a 100 ps first step at all 220 edges
   (19.79 dB at tt). The whole-circuit benches now take 5 ns clock edges.

   Tried before the cause was found, without removing it: 2 fF of wire load
   on every net of the logic, cell netlists extracted by Magic with their
   parasitic capacitance and drawn junctions, and ``method=gear`` (two wrong
   phase edges, one overlap and one missed dead interval at ss_cold with a
   5 ns PULSE edge). ``trtol=1`` removes the
   second cause but takes 2.4 to 3.5 times as long in the clock bench, and
   ``chgtol=1e-17`` did not finish the clock bench in 20 minutes.

No row judged the dead time
   The clock bench skipped every dead interval that was not positive, and
   the top bench timed each rise from the fall before it, where an overlap
   would have read about 20 us. The logic bench passed with 2 delay cells
   instead of 32. The ``dead_time`` bench now runs the routed logic on
   transistors, clocked as the whole circuit is, with each side's lines
   loaded by its own choppers, up to 76 fF of extracted bus and 60 fF of
   route. It reads the signed time from one phase turning off to the other
   turning on, for both sides over 16 swaps, and gives 13.3, 10.1 and
   9.45 ns at tt, ss_cold and ff_hot. With the 2-cell chain of the planted
   fault it reads 0.78, 0.60 and 0.50 ns, and with no chain at all -0.1 ns
   at tt. At the default ``trtol`` of 7 it read 6.2 ns at ss_cold and
   11.6 ns at tt, against 10.1 and 13.2 ns with ``trtol=0.3``, so the bench
   keeps ``trtol=1``.

24 register states started chopping without the vg reset
   The design review started the logic from each of its 512 register states
   with rst_n high. Every state reached chopping within five clocks, but 24
   states
   (ready, sync_first, enable_q and enable_d high, step at 1 to 3, with all-on
   and vg reset flags that disagreed with the step) started chopping without
   resetting vg. The flags were registers of their own, loaded from the next
   step. A power-up into a state that normal operation passes through cannot
   be told from normal operation, so the whole sequence can only be made to
   run from every other state. The sequence is now a thermometer code in
   three registers (vg_first, vg_reset and all_on step through 011, 111, 101
   and 100) whose bits drive the vg reset and all-on lines directly. A code
   outside those four, a select set outside chopping, or ready without
   sync_first restarts it. Of the 256 register states, 23 are reached from
   reset under some sequence of the inputs, and the testbench loads each of
   the 256 with rst_n high, at RTL and gate level. Every other state runs two
   vg periods and one all-on period before chopping in phase 1, with no
   failure in either run. With the restart terms cut back to
   ``!ready || enable_rise``, the RTL run counts 50 failures.

A register flipped when the split phase drivers switched
   With the eight clkinv_16 and clkbuf_16 line drivers, the top bench at
   ss_cold read 19.77 dB. A rerun that saved the registers showed vg_reset
   rising 13 ns after the clock edge at 531 us, as the delayed select reached
   the drivers and the lines switched, with no change at its D input. The
   code was then invalid and the sequence restarted for 30 us. The clock was
   high and the flip-flop's master latch was holding, and neighbouring nodes
   rang from one time point to the next in the way of the trapezoidal rule.
   The same run of the logic before the split (clkinv_8 and clkbuf_8 on four
   lines) had no upset. With ``method=gear`` (115 s at ss_cold and 189 s at
   tt, against 73 and 71 s), ``trtol=1`` (179 s at ss_cold) or ``xmu=0.4``
   (97 s at ss_cold) no register changed after the start sequence. The top
   bench takes ``xmu=0.4`` and reads 19.82, 19.83 and 19.80 dB at tt,
   ss_cold and ff_hot.

The clock source read 1.8 V for one time point at 1090 us
   In the top bench the clock pin rose to 1.8 V at exactly 1090 us, in the
   low phase, and the select register of the logic changed state. You can
   see it without the circuit: the clock pins of ``bench/pins_chopping.inc``
   alone, with the top bench's ``.options`` and ``.tran`` over 1.2 ms in a
   plain ngspice run, give 242 clock edges instead of 240 and 1.8 V at
   1090 us.

   ngspice reads ``10u`` as 10 times 1e-6, one unit in the last place below
   1e-5, and the repeating PWL sets a breakpoint at each multiple of that
   period. At the 109th (0.0010899999999999998 s) the source's floor() of
   time over period rounds down to 108, so the time within the period comes
   out a rounding error past the last PWL point. No segment matches, and the
   source keeps the value loaded for the source evaluated before it (the
   reset source, at 1.8 V). With a 0.7 V source as the only other one in the
   deck the point reads 0.7 V. The same happens at 1250 us. The clock
   bench's own PWL, which repeats from 2.5 us, fails at 1092.5 and
   1252.5 us, beyond its 170 us run, so it is left as it is.

   The whole-circuit clock is now written out to 2 ms with no repeat, so the
   source does no floor() at all. ``scripts/gen_clock_pwl.py`` writes
   ``bench/clock_pwl.inc`` with the same edges of five collinear segments,
   and after 2 ms the clock is held low, so a bench that includes
   ``bench/pins_chopping.inc`` must stop before 2 ms. To change the length,
   run ``python3 scripts/gen_clock_pwl.py --stop-us N bench/clock_pwl.inc``.

   The runs below count edges of the clock pin and the select register from
   0.1 to 1.1 ms, where one select edge a period is correct. The top bench
   runs with the select saved used a copy of ``bench/top.sp``.

   ========================  =======  ==========================  =========  ======
   Run                       Corner   Edges (clock, select)       Gain (dB)  Wall
   ========================  =======  ==========================  =========  ======
   pins alone, repeating     none     242 in 1.2 ms                          0.1 s
   pins alone, written out   none     240 in 1.2 ms                          0.2 s
   top copy, repeating       tt       202, 101                    19.824     85 s
   top copy, written out     tt       200, 100                    19.828     90 s
   top copy, repeating       ss_cold  202, 104                    19.831     92 s
   top copy, written out     ss_cold  200, 100                    19.839     87 s
   top, written out          tt                                   19.828     113 s
   top, written out          ss_cold                              19.839     90 s
   ========================  =======  ==========================  =========  ======

   With the repeating clock the select fell before the time point at 1090 us
   itself (at 1089.866 us at tt and 1089.642 us at ss_cold). At tt the clock
   edge at 1091 us toggled it from the wrong state, so the phases stayed the
   other way round to the end of the run. At ss_cold it changed four times
   by 1090 us and then followed the clock correctly. With the written-out clock the select did
   not change between the edges at 1081 and 1091 us at either corner.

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

Clock logic flow
----------------

The logic runs through the stock OpenROAD flow for sky130hd with the settings
in ``flow/config.mk`` (``make logic`` or the ``flow`` bench), and the SPICE
netlist and the gate-level runs are made from its final netlist.

link_design stopped with a bare "stoi" error
   Yosys copies the RTL's ``dont_touch = "true"`` attribute into the
   synthesised netlist, and OpenROAD's Verilog reader converts that attribute
   to a number. The canonicalize hook (``flow/named_cells.tcl``) rewrites it
   as ``1'b1``, which also marks the named cells dont_touch as the design is
   linked.

The named cells were not found in the database
   The database escapes the brackets of generate-loop names
   (``delay\[0\].phase1_dly``), while Yosys lists them plain. The
   post-synthesis hook escapes each name before it looks the cell up.

A buf_16 was put between each phase driver and its pin
   With every named cell dont_touch but its nets free, repair_design put a
   buf_16 behind p1_drv, p1b_drv, p2_drv and p2b_drv to meet the Liberty
   load limits, which undoes the matched edges; the same run without
   DONT_BUFFER_PORTS also put clkdlybuf4s15_1 buffers on the four control
   inputs. The post-synthesis hook marks every output net of a named cell
   dont_touch as well, except the clock buffer's, on which the tree is built.
   Because a cell can keep its type and still lose its pin, the flow script
   compares each named cell's nets as well as its type.

Clock tree synthesis stopped on the clock buffer's net
   With the clock buffer's output net dont_touch like the other named cells'
   nets, TritonCTS stopped with ODB-0372 when it moved the registers' clock
   pins onto its tree. The hook leaves the nets that reach a register's clock
   pin free, so the tree is built behind the kept clock buffer.

The transistor transient of the routed logic was a quarter slower
   The flow's default tree of three clkbuf_16 and a clkbuf_1 load added 125
   devices to the 973 of the netlist before the flow, and a 20 us run of the
   clock bench took 131 to 136 s against 108 s. With ``CTS_BUF_LIST`` set
   to clkbuf_2, the same run takes 104 s and the slacks are unchanged within
   0.03 ns.

The phase drivers exceeded the Liberty slew and load limits
   With the choppers' 1.16 pF on each phase line, clkinv_8 (0.67 pF) and
   clkbuf_8 (0.43 pF) were over their ``max_capacitance`` at the slow corner,
   and their edges were 2.6 to 4.0 ns against 1.5 ns. The flow cannot repair
   this, because the drivers and their nets are dont_touch, and the script
   printed the count without adding it to the violations. No kit cell that
   the flow may use drives 1.16 pF within the slow corner's limits.

   Each phase is now split into two lines, one for the input side choppers
   (CH_in and CH_hp) and one for the output side (CH_out and CH_fb), and each
   line has its own clkinv_16 or clkbuf_16, both of a pair fed from one
   nor2_8. The SDC loads each line with its choppers' whole gate area as if
   every device were inverted at once (0.57 and 0.44 pF), up to 76 fF of
   extracted bus and 60 fF of route, which gives 0.71 pF on the input side
   and 0.57 pF on the output side. A ramp of the lines in a plain ngspice run
   with the kit's tt models found the choppers taking at most 0.36 and
   0.27 pF at any point of the swing. The script counts every slew and
   capacitance violator and every line that ``check_setup`` prints, and the
   routed logic has none. Its worst slew at the slow corner is 1.34 ns on
   p1b_in against a limit of 1.51 ns.

The routed netlist lists its ports in another order
   OpenROAD writes the ports alphabetically, and the SPICE generator refused
   any order but the RTL's. It now checks the set of ports and connects them
   by name.

OpenSTA reported a combinational loop
   With the cross-coupled NOR pair, ``check_setup -loops`` listed the loop
   through the two delay chains even with the NORs' B to Y arcs disabled in
   the SDC, and the timer cut it at the disabled arc of phase1_nor. The
   single chain on the select has no loop, so the SDC disables no arc and
   the select path through the chain to every phase line is timed.

The flow's DRC deck checks no front-end rules
   The sky130hd deck of the flow sets ``FEOL = false``, so npc and diffusion
   rules, such as the npc.2 spacing that conb_1 can break, are not checked.
   The flow script runs the kit's ``sky130A_mr.drc`` with front-end,
   back-end and off-grid rules on one thread instead.

Drawn core
----------

The core is drawn by ``layout/ccia_core.py`` (``make layout``) and signed off
with ``signoff/ccia_core.toml``.

Magic found 237 latch-up errors that the KLayout deck passed
   Magic's full rules (LU.2, LU.3) want every diffusion within 15 um of a tap
   of the other type, and each row had a single 5 um tap at its left end. Every
   row now has a full-height tap at both ends and another wherever the
   diffusion since the last tap would pass 27 um. Devices wider than that are
   cut into parallel pieces.

Netgen on its own misreads the chopper's sizes
   Run directly, netgen evaluates ``w={wn/2}`` in ``chopper.sp`` with the
   subcircuit's default parameters rather than the instance's, and reports
   property errors (W = 2 against 4 in a one-gate test). signoff's lvs
   flattens the schematic and evaluates each instance's parameters itself
   before netgen sees it, so ``chopper.sp`` keeps its single parameterised
   definition. Drawing CH_in with wn = 11 makes lvs report W = 12 against 11
   on the main devices and 6 against 5.5 on the dummies, so every chopper
   size, dummies included, is compared.

Extraction reports 68 devices missing a terminal
   These are the shorted dummies, 64 in the choppers and 4 at the ends of the
   input pair rows. Magic extracts each with source and drain on one net and
   keeps it, so they stay in the simulated netlist.

Probes of inner nets change name on the extracted core
   The extracted core is flat, so the OTA's tail is ``xcore.xota_tail`` in
   the extracted netlist and ``xcore.xota.tail`` in the schematic. A bench
   that probes an inner net of the core must use the extracted name for the
   locked rows.

The extracted core took twice the schematic's simulation time
   Magic extracts every gate stripe as its own device, so the first drawn
   core held 290 devices and 367 capacitors against about 140 devices in the
   schematic, and the whole-amplifier benches simulate the extracted core.
   Devices whose ratio does not depend on their fingers are now drawn with
   fewer and wider fingers, and the script prints each device whose drawn
   finger count differs from its nf. lvs compares merged widths, so the
   netlists keep their nf.

   ================================== ===== ================================
   Devices                            nf    Drawn
   ================================== ===== ================================
   xmpt (tail)                        40    8 fingers of 80 um
   xmni0, xmta1, xmta2, xmtb1, xmtb2  4     1 finger of 16 um
   chopper switches                   1     1 finger, dummies beside it
   xra, xrb                           \-    4 segments of 75 um
   ================================== ===== ================================

   The core now extracts to 210 devices and 323 capacitors. The table below
   gives the CPU time of ``signoff sim`` for two benches at tt (offset with
   ``--samples 0``), from two rounds run one after the other on a shared
   machine. On a layout it includes about 10 s of Magic extraction.

   ============ ================= ================= ===============
   Bench        First drawn core  Present core      Schematic
   ============ ================= ================= ===============
   offset       67 to 70 s        49 to 57 s        34 to 37 s
   gain         22 to 24 s        19.5 to 19.9 s    8.5 s
   ============ ================= ================= ===============

   The remaining time is spent in the transistors. With the extracted
   capacitors removed, the offset run takes as long. The gain at tt reads
   19.95 dB against 19.97 dB on the first drawn core and on the schematic.
   The four resistor segments add three end resistances, so each resistor
   reads about 336 kOhm, 0.5% over one 300 um device.

Wide fingers on the mirrors moved the output common mode by 115 mV
   The kit's models take the width of one finger for their narrow-width
   terms. A first cut drew the sinks, the output sources and xmpb0 as one
   wide finger each. At the gate voltage of the 2 um xmnb0, one 26 um finger
   carries 4.4% more than 13 fingers of 2 um, and the output_cm bench at tt
   read -114.6 mV on the extracted core against -2.8 mV on the schematic.
   Every mirror is therefore drawn in the netlist's finger width (xmn1 to
   xmn4, xmp3, xmp4, xmpb0), which gives +1.0 mV. The tail's 8 fingers of
   80 um carry 0.7% more than 40 of 16 um, and the CMFB's tails are drawn
   like their diode xmni0, so their ratio holds.

Real-number model
-----------------

DC sweeps of the whole amplifier took minutes a point
   The model's first OTA deck swept the gates of ccia through its loop-break
   ports, with the servo held and vg floating on Rfb. Every point of the
   sweep needed gmin stepping, and 15 points took 95 s at tt (raising
   ``itl2`` made it slower). The OTA's transfer, short-circuit current and
   open-loop response are now taken on the drawn core with its bias block
   alone, closed in an inverting gain of 10 through gigaohm resistors, so
   that each point starts from a well-defined operating point. The core
   gives A0 = 2235 at tt there.

The model's glitch was a quarter too deep
   The OTA's output capacitance was first taken from the open-loop gain at
   20 kHz with 5 pF and with 15 pF per side. That pair of loads gave a
   transconductance of 348 uS and Cota = 1.24 pF at tt, and the model read a
   glitch of 62.9% and THD -72.3 dB against the transistors' 49.5% and
   -78.5 dB. The added 10 pF showed as 9.3 pF in that method. The model
   now takes the transconductance at 20 kHz with the outputs held at VDD/2
   (322 uS, in line with the DC sweep's 320 uS), which gives Cota = 0.70 pF,
   a 51.6% glitch and THD -76.4 dB.

Icarus compared strings as empty
   Icarus 13 gave operand width errors and matched nothing in ``case``
   statements on ``string`` variables, so the parameter reader and the
   testbench's mode select did nothing. Both use ``if`` comparisons and an
   integer mode now.

Lowering the OTA's pmos cascode bias kept the swing
   The planted swing fault was first tried on the diode that sets vbpc. A
   standard-threshold diode put vbpc at 0.40 V at tt (0.17 V at ss_cold),
   and ota_swing still swung +-0.4 V per side: the cascodes fall into triode
   and cost gain, not swing. Raising vbnc instead (5 uA into its diode in
   place of 1 uA, vbnc 0.86 V to 1.37 V at tt) takes the nmos cascodes out
   of saturation, and the model's THD reads -30.7 to -31.7 dB at the three
   corners.

The model's THD is 9 to 10 dB low at ss_cold and ff_hot
   Against the recorded large-signal runs (+100 mV), the model reads -79.5
   and -73.7 dB where the transistors read -70.9 and -63.5 dB, while tt
   agrees within 2.1 dB. Three changes were tried and none closes the gap:
   at ff_hot, Rfb as its swept DC current (saturating near 13 pA) instead of
   a conductance gave -73.4 dB, and an OTA current without saturation gave
   -70.7 dB (half the current, -72.6 dB); at tt, a 5 ns step instead of
   10 ns moved THD by 0.9 dB. The transistors' excess is mostly the second
   harmonic, which a differential model without offsets cannot make, and
   its source in the transistors is not isolated yet. With Cint at 10 pF
   the transistors read -83.7, -70.9 and -67.1 dB at tt, ss_cold and ff_hot
   and the model -75.9, -79.0 and -77.8 dB (``make model-compare``), so the
   model read high at tt as well, by 7.8 dB. With the OTA biased at 3 uA the
   transistors read -77.0, -69.5 and -66.1 dB and the model -76.7, -78.8 and
   -79.0 dB: within 0.3 dB at tt, 9.3 and 12.9 dB apart at ss_cold and
   ff_hot.
