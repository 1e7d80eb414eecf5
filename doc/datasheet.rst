jujchopfrontend datasheet
=========================

jujchopfrontend amplifies the differential signal of a magnetoresistive
sensor by 20 dB with capacitive feedback, chops it at 50 kHz so that the
amplifier's offset and flicker noise are moved out of the signal band, and
removes up to +-100 mV of sensor DC with a servo loop that feeds a correction
charge into the virtual ground. Every analog block is built from SKY130 1.8 V
devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt), cap_mim_m3_1
capacitors and res_high_po resistors. The clock logic is synthesised, placed
and routed in sky130_fd_sc_hd cells by the stock OpenROAD flow, and its
routed netlist is simulated at transistor level with the amplifier.

The chopped OTA core (the OTA, the CMFB and the four choppers) is drawn, and
every whole-amplifier figure below is simulated on its extracted netlist
(capacitance only), with the rest of the circuit as its schematic with
estimated wire loads and junction areas. Block figures come from the
schematic. The noise figures are estimates from ``.noise`` with the choppers
static, because ngspice has no periodic noise analysis. Each figure names the
run that made it and says whether it is extracted or schematic.

Operation
---------

The input chopper CH_in modulates the sensor signal and its DC to 50 kHz
ahead of the 10 pF input capacitors. The folded-cascode OTA amplifies at
50 kHz, the output chopper CH_out demodulates, and the feedback chopper CH_fb
modulates the output again for the 1 pF feedback capacitor and the feedback
pseudo-resistor Rfb, so the gain is Cin/Cfb = 10. The servo integrates the
demodulated output through the current-tuned resistors Rint onto Cint = 10 pF;
CH_hp modulates its output into the virtual ground through Chp = 2 pF. The
servo corner is f_hp = (Chp/Cfb) / (2 pi Rint Cint), and the servo output
needed for an input DC of V_in is V_in Cin/Chp, so +-100 mV of sensor DC
takes +-0.5 V differential at the servo output.

You select the servo corner with the current into ``itune``: 28 nA gives the
fast setting (about 600 Hz at tt) used to settle after reset or a sensor
change, and 0.2 nA the slow setting (about 7 Hz) used while measuring. Each
side of Rint is a stack of fourteen cells whose gate and well ride on a tap of
a resistor ladder at the cell's own middle, so the output swing divides over
the stack and the resistance stays within a few percent over +-0.2 V per
side.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Use
   * - ``inp``, ``inn``
     - analog in
     - Sensor, common mode VDD/2 (+-0.2 V), up to +-100 mV of differential
       DC, signal band to 5 kHz. Each side sees 10 pF through CH_in.
   * - ``outp``, ``outn``
     - analog out
     - Differential output at VDD/2, into 5 pF per side. With less load
       the common-mode loop's phase margin falls, below 55 degrees at
       some corners.
   * - ``clk``
     - digital in
     - 100 kHz; chopping runs at half of it. The whole-circuit benches
       drive it with 5 ns edges through 200 Ohm.
   * - ``rst_n``
     - digital in
     - Low resets the logic: every chopper gate on, vg tied to VCM, servo
       held and cleared.
   * - ``chop_en``
     - digital in
     - High chops; low holds the static phase that ``phase`` selects and
       holds the servo.
   * - ``phase``
     - digital in
     - Static phase while ``chop_en`` is low: 0 for phase 1, 1 for phase 2.
   * - ``servo_hold``
     - digital in
     - High holds the servo with zero correction.
   * - ``ibias``
     - current in
     - 5 uA into the pin from VDD; sets every bias, VCM aside.
   * - ``itune``
     - current in
     - Servo tuning, into the pin from VDD: 28 nA for the fast setting,
       0.2 nA for the slow one. See the table below.
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, -40 to 85 C junction.

The servo corner follows ``itune`` over more than four decades. The table is
from ``bench/reviews/itune_range.sp`` (``make reviews``, extracted core,
static phase 1), which takes the corner with the servo running minus the
corner with the servo held, as the ``servo_corner`` row does:

.. list-table::
   :header-rows: 1

   * - itune (nA)
     - tt (Hz)
     - ss_cold (Hz)
     - ff_hot (Hz)
   * - 0.05
     - 2.0
     - 1.8
     - 37
   * - 0.2 (slow)
     - 7.4
     - 7.2
     - 40
   * - 1
     - 35
     - 35
     - 58
   * - 5
     - 155
     - 155
     - 167
   * - 28 (fast)
     - 601
     - 572
     - 633
   * - 50
     - 863
     - 776
     - 924

Use ``itune`` between 0.05 and 40 nA. Toward 40 nA the corner nears 800 Hz,
and the gain at 20 kHz sits 0.17 dB above its value with the servo held, as
the servo's phase lead reaches the signal band. At 85 C the stack devices
conduct at zero bias, so the corner no longer falls below about 37 Hz.

The net is a high-impedance node at the slow setting: a leakage of 21 pA
into or out of it moves the slow corner by 10% at tt and ss_cold (0.20 to
0.22 nA moves it from 7.4 to 8.1 Hz at tt, and from 7.2 to 7.9 Hz at
ss_cold). At ff_hot the same 10% takes about 190 pA. Keep pads, ESD devices and routing on ``itune``
within that leakage over temperature.

Intended sequence
~~~~~~~~~~~~~~~~~

#. Hold ``rst_n`` low while the supply rises, and while ``ibias`` and the
   sensor settle. The clock logic has no power-on reset, so it must see
   ``rst_n`` low before it runs. Switch sensors only under reset.
#. Release ``rst_n`` with ``chop_en`` high and ``itune`` at the fast
   setting. Chopping starts about five clock periods later.
#. Hand over to the slow setting with the itune profile of
   `Servo handover`_, starting at least 1 ms after the release (4 ms
   takes +-100 mV of sensor DC within 10 mV at the fast setting alone).
#. Measure from 0.5 ms after the profile ends. The correction reached is
   kept and follows the slow corner from then on.

To switch sensors again, go back to step 1. Holding the servo with
``servo_hold`` freezes nothing: it disconnects the correction, so the
output then carries the sensor's DC times ten.

Servo handover
~~~~~~~~~~~~~~

At the fast setting the servo follows part of the signal itself (about
600 Hz against a 1 kHz signal), so a step of ``itune`` to the slow setting
freezes the instantaneous value of that signal in the integrator and leaves
it at the output as DC: -59.5 mV on a 400 mV-peak output at tt, which the
slow servo takes tens of milliseconds to remove. Lower ``itune`` over
several signal periods instead, with the log of the current falling as the
1.5th power of the time. The benches and the model use exactly this
profile (``bench/handover.inc``), from 1 ms after reset release:

.. list-table::
   :header-rows: 1

   * - Time after start (ms)
     - 0
     - 0.25
     - 0.5
     - 0.75
     - 1.0
     - 1.25
     - 1.5
     - 1.75
     - 2.0
     - 2.25
     - 2.5
     - 2.75
     - 3.0
   * - itune (nA)
     - 28
     - 24.86
     - 20
     - 15.1
     - 10.82
     - 7.412
     - 4.88
     - 3.097
     - 1.901
     - 1.13
     - 0.6524
     - 0.3661
     - 0.2

The points follow itune = 28 nA x (0.2 / 28)^(u^1.5), with u the time since
the start over 3 ms, and the source interpolates linearly between them. The
servo corner then stays high long enough to remove what the start of the
ramp leaves. A first-order servo loop, worst over the signal's phase, keeps
0.7 mV of a 400 mV output with this profile, 5.7 mV with a geometric ramp
over the same 3 ms, and 22 mV with one over 2 ms. On transistors the
profile leaves 3.5 to 4.2 mV of output DC at the three corners, with the
sign of the sensor DC (`Large signal`_). The profile spans three periods of
a 1 kHz signal, and what it leaves depends on that count, so for a lower
signal frequency stretch it to three of its periods. Only 1 kHz was run.

Reset and start-up
~~~~~~~~~~~~~~~~~~

While ``rst_n`` is low every chopper gate conducts and the virtual-ground
nodes are tied to VCM, so the input capacitors store no differential voltage
and the OTA outputs are shorted together. After ``rst_n`` rises (two
synchronising flip-flops), vg stays tied for two clock periods, is released
with every gate still on for one more period, and chopping then starts in
phase 1. The same sequence runs when ``chop_en`` rises. The servo is held
whenever ``servo_hold`` is high, ``rst_n`` or ``chop_en`` is low, or the
sequence is running. While held, the integrator's capacitors are cleared,
its outputs are disconnected, and both correction nodes are tied to VCM, so
the correction is exactly zero.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Design
     - Current at tt
   * - Chopper
     - ``netlist/chopper.sp``
     - four transmission gates of nfet_01v8_lvt and pfet_01v8_lvt (L = 0.5 um,
       wp = 4 wn) with half-size dummies on both sides; CH_in 12/48 um,
       CH_out 8/32 um, CH_fb 2/8 um, CH_hp 1/4 um
     - 0
   * - OTA
     - ``netlist/ota.sp``
     - folded cascode, pfet_01v8_lvt pair 640/0.5 um at 30 uA a side in its
       own well, nfet_01v8_lvt sinks of 208 um2 fixed and 96 um2 steered,
       pfet_01v8_lvt sources of 245 um2, all from a 3 uA bias
     - 84 uA
   * - CMFB
     - ``netlist/cmfb.sp``
     - two nfet_01v8_lvt pairs degenerated by 300 kOhm, steering 18 of the
       37.5 uA of each sink; the steered sinks follow the difference of the
       sensed and reference currents through a gate integrated by 1.6 MOhm
       and 4 pF, so only the CMFB's own offsets move the output common mode
     - 10 uA
   * - Rfb
     - ``netlist/pseudo_resistor.sp``
     - two halves of four pfet_01v8_lvt (0.42/20 um), each gated from a
       diode reference at its outer end carrying about 1 nA
     - 0.05 uA with its bias
   * - Servo
     - ``netlist/servo.sp``
     - Miller integrator: a gain stage ahead of a folded cascode with
       degenerated sinks, resistive common-mode sense, Rint stacks of
       fourteen cells per side whose gate and well ride on a ladder tap,
       T-switch clear, 100 kOhm isolation into 40 pF reservoirs, output
       switches
     - 16 uA
   * - Bias
     - ``netlist/bias.sp``
     - cascoded NMOS mirrors from the 5 uA ``ibias``, VCM from two
       res_high_po resistors, nA mirror for the Rfb gate bias
     - 8 uA plus 2 uA divider
   * - Clock logic
     - ``rtl/chop_clock.sv``
     - divide by 2, break-before-make NORs on the select and the select
       delayed by 32 dlygate4sd3_1, a clkinv_16 and clkbuf_16 pair for each
       phase on each side, reset and start sequence
     - 0.2 uA

Performance
-----------

The specification's rows at each corner are below, from the ``.ci/run`` of
commit aaf0cdf on a clean clone. Transistor figures are on the extracted
core with the rest of the circuit as its schematic; the model's are from
the model with parameters from that corner's block runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Status
   * - Gain at 1 kHz, static phases 1 and 2
     - 19.7 to 20.3 dB
     - 19.93
     - 19.94
     - 19.88
     - gain
     - met
   * - Input noise, 45 to 55 kHz, static (.noise estimate)
     - <= 25 nV/rtHz
     - 16.8
     - 14.9
     - 19.4
     - noise
     - met
   * - Output DC after 4 ms at +-100 mV input DC, fast servo
     - <= 10 mV
     - 1.82
     - 2.03
     - 1.86
     - servo
     - met
   * - Servo corner, fast setting, signed by its phase lead
     - >= 400 Hz
     - 603
     - 574
     - 635
     - servo_corner
     - met
   * - Servo corner, slow setting
     - reported
     - 7.4
     - 7.2
     - 39.9
     - servo_corner
     - reported
   * - Residual offset, servo held, mean +- 3 sigma, 20 samples; choppers
       driven by pulse phase lines (1 ns edges, 10 ns dead time, 0.3 ns
       skew), not the routed logic
     - +-50 uV
     - -4.92 to -2.00
     -  
     -  
     - offset
     - met
   * - Phase margin, main loop, both phases
     - >= 55 deg
     - 92.4
     - 94.2
     - 91.9
     - loop
     - met
   * - Phase margin, common-mode loop, both phases
     - >= 55 deg
     - 66.6
     - 74.6
     - 61.2
     - loop
     - met
   * - Phase margin, servo amplifier
     - >= 55 deg
     - 64.3
     - 65.9
     - 62.5
     - servo_loop
     - met
   * - Start-up from the supply ramp to +-50 mV of VDD/2
     - <= 500 us
     - 75.2
     - 80.5
     - 64.0
     - startup
     - met
   * - THD on the model, 80 mVppd at 1 kHz on 100 mV, through the servo handover
     - <= -60 dB
     - -69.2
     - -73.4
     - -71.6
     - model
     - met
   * - Model against transistors, static gain at 1 kHz
     - <= 0.2 dB
     - 0.021
     - 0.014
     - 0.046
     - model
     - met
   * - Supply current, chopping
     - <= 140 uA
     - 117.0
     -  
     -  
     - supply
     - met
   * - Whole circuit with logic, gain of 1 kHz while chopping
     - 19.7 to 20.3 dB
     - 19.83
     - 19.84
     - 19.81
     - top
     - met (1)
   * - Clock logic testbench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -  
     -  
     - logic
     - met
   * - Logic flow: violations, slack slow and fast
     - 0, >= 0 ns
     - 0, 0.750, 0.205
     -  
     -  
     - flow
     - met

(1) The routed clock logic, with one chain of 32 delay cells on the phase
select and 5 ns clock edges written out in full as a PWL (see Clock logic).

The project's own rows from the same run follow. ``SIGNOFF OPEN`` for ccia
in that run comes from the one row not met, which is on
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Status
   * - Large-signal gain, 80 mVppd at 1 kHz on +100 mV, through the servo handover
     - 19.7 to 20.3 dB
     - 19.83
     - 19.84
     - 19.82
     - large_signal
     - met
   * - Large-signal THD (harmonics 2 to 5), same runs
     - <= -60 dB
     - -78.8
     - -73.2
     - -77.4
     - large_signal
     - met
   * - Large-signal output DC, same runs
     - +-10 mV
     - 3.59
     - 4.30
     - 2.87
     - large_signal
     - met
   * - Dead time at the chopper gates, signed, every phase line
     - >= 5 ns
     - 13.3
     - 10.1
     - 9.47
     - dead_time
     - met
   * - Least vds - vdsat of the saturated devices, outputs at rest
     - >= 100 mV
     - 119.6
     - 114.1
     - 117.8
     - headroom
     - met
   * - Same, outputs at +-0.2 V and servo at +-0.26 V a side, Rint at the slow setting
     - >= 50 mV
     - 57.4
     - 55.7
     - 58.6
     - headroom
     - met
   * - Same, Rint's current sinks at the fast setting
     - >= 50 mV
     - 288.9
     - -5.8
     - 573.6
     - headroom
     - not met (2)
   * - Output DC from the servo's own mismatch, 30 samples
     - +-3 mV at 3 sigma
     - -2.74 to 2.88
     -  
     -  
     - servo_offset
     - met
   * - Output common mode against VDD/2, 30 samples
     - +-25 mV at 3 sigma
     - -14.6 to 18.9
     - -17.1 to 21.8
     -  
     - output_cm
     - met
   * - Gain right after reset release, 3 samples
     - 19.7 to 20.3 dB
     - 19.78 to 19.87
     -  
     -  
     - gain_after_reset
     - met
   * - Parameters of the logic testbench's model file more than 1% off
     - 0
     - 0
     -  
     -  
     - model
     - met

(2) Each Rint cell's lvt diode needs 0.61 V of Vsg at 3.4 nA at ss_cold at
the fast setting, so with an output at its 0.61 V low swing end the cell's
sink, whose drain is the diode's gate, leaves saturation. Lower density in
the diode and the stack device met the margin but took the slow corner at
ff_hot from 40 to 124 Hz or more and the servo's in-band noise there from
25.5 to 39 nV/rtHz; grading the density along the stack lost the stack's
linearity; lvt sinks gained 2.6 mV and took the fast corner at ss_cold under
400 Hz (doc/design_notes.rst). At the slow setting, where the signal is
measured, the same sinks keep 183 mV.

The same CI run gives these further figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - Dead time at the chopper gates, whole circuit, one pair of edges at the default tolerances (ns, about 1 ns resolution)
     - top
     - 11
     - 5
     - 8
   * - Output glitch at the chopper edges near the signal peaks, depth (%) and width at half depth (us)
     - top
     - 51.1, 0.11
     - 52.0, 0.13
     - 47.3, 0.15
   * - OTA tail voltage after start-up (V)
     - startup
     - 1.160
     - 1.280
     - 1.067
   * - vg common mode 0.5 ms after the vg release (V)
     - startup
     - 0.849
     - 0.740
     - 0.960
   * - Start-up with the sensor common mode at VDD/2 + 0.2 V (us)
     - startup
     - 74.4
     - 80.4
     - 63.3
   * - Servo summing-node difference at full correction (mV)
     - servo
     - 1.88
     - 1.85
     - 1.92
   * - Large-signal HD2 and HD3 (dB)
     - large_signal
     - -86.6, -80.1
     - -76.4, -76.0
     - -83.6, -78.9
   * - Large-signal drift removed before the Fourier terms (mV)
     - large_signal
     - 0.012
     - 0.037
     - -0.052

The top bench reads the dead time from one pair of edges at the default
tolerances, which put up to 5 ns of error on the delay chain at ss_cold; the
``dead_time`` bench times it with ``trtol=1`` (Clock logic). The vg common
mode is left below VCM by the charge of the vg release and returns through
Rfb over tens of milliseconds; the input pair keeps its tail headroom at
every corner.

Curves
------

The plots are made by ``scripts/plot_datasheet.py`` and
``scripts/plot_top.py`` from runs at tt on the extracted core: the gain and
noise from the ``spectra`` bench of ``bench/reviews.toml`` and the servo's
settling from the ``servo`` bench, both in ``make plots``, and the chopped
output from the ``top`` bench of the whole ``signoff run`` of the
Performance table (``make`` repeats it).

.. image:: gain_tt.png

At the fast setting the gain rises up to 0.16 dB above the slow setting's,
with its peak near 11 kHz, from the servo's second pole (the reservoir
behind its isolation resistor).

.. image:: noise_tt.png

Below about 20 kHz this static estimate shows the OTA's flicker noise,
which chopping moves to 50 kHz. The figure that the specification's row
reads is the mean over 45 to 55 kHz.

.. image:: servo_tt.png

.. image:: top_tt.png

Block figures
-------------

From ``make blocks`` (``signoff sim bench/blocks/blocks.toml BENCH`` at each
corner, schematic), run on the first cut's netlists. The OTA, CMFB and servo
have changed since, and ``make blocks`` has not been run again on them; their
figures at the seven crossings, on the present netlists, are in the crossing
logs of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - OTA open-loop gain (dB)
     - ota_ol
     - 67.1
     - 67.4
     - 66.2
   * - OTA unity-gain frequency into 6 pF (MHz)
     - ota_ol
     - 8.95
     - 9.73
     - 8.10
   * - Input pair gm (uS)
     - ota_ol
     - 390
     - 415
     - 360
   * - Folding-node pole (MHz)
     - ota_ol
     - 64.7
     - 68.7
     - 60.8
   * - OTA noise in the capacitive loop (nV/rtHz)
     - ota_noise
     - 17.7
     - 15.2
     - 20.5
   * - CMFB range for 10 mV of error (+-V per side)
     - cmfb_dc
     - 0.45
     - 0.29
     - 0.44
   * - Largest Ron over 0.3 V to VDD - 0.3 V, CH_in / CH_out (Ohm)
     - switch_ron
     - 300 / 451
     - 1124 / 1694
     - 229 / 343
   * - Largest Ron, CH_fb / CH_hp (kOhm)
     - switch_ron
     - 1.94 / 3.99
     - 7.73 / 16.3
     - 1.42 / 2.83
   * - Rfb at VCM (GOhm)
     - rfb_tuned
     - 20.2
     - 41.2
     - 5.22
   * - vg minus output common mode (mV)
     - rfb_op
     - 0.5
     - 7.4
     - -1.7
   * - Output common mode minus VDD/2 (mV)
     - rfb_op
     - -3.9
     - -23.9
     - 7.8
   * - Servo corner, fast / slow (Hz)
     - servo_tc
     - 489 / 14.7
     - 459 / 13.5
     - 530 / 20.6
   * - Servo summing-node leakage (pA)
     - servo_clear
     - 0.007
     - 0.001
     - 3.13
   * - Servo noise referred to the input (nV/rtHz)
     - servo_noise
     - 4.19
     - 3.85
     - 5.03
   * - Dead time at the chopper gates (ns)
     - clock
     - 13.1
     - 11.6
     - 9.4
   * - p to pb skew (ns)
     - clock
     - 0.15
     - 0.46
     - 0.15

Large signal
------------

With 80 mVppd at 1 kHz on +-100 mV of sensor DC, after reset, settled at the
fast servo setting and handed over to the slow one by the itune profile of
`Servo handover`_, the amplifier keeps its gain, stays under -60 dB of THD
(harmonics 2 to 5) and leaves a few millivolts of output DC. The
``large_signal`` bench measures over the two whole periods from 4.5 to
6.5 ms. It removes a straight line through the two period means before the
Fourier integrals, and prints that line's rise (``drift_mv``) beside the
output DC (``out_dc_mv``), the mean over the window. Gain, THD and output
DC at +100 mV are rows at the three corners. The figures below are on the
extracted core, from ``make large-signal`` (``signoff sim
signoff/ccia.toml large_signal`` at the three corners and both signs of DC)
on the netlists of the CI run of the Performance table, whose +100 mV runs
gave the same figures:

.. list-table::
   :header-rows: 1

   * - Corner, sensor DC
     - Gain (dB)
     - THD (dB)
     - HD2 (dB)
     - HD3 (dB)
     - Output DC (mV)
     - Drift (mV)
   * - tt, +100 mV
     - 19.83
     - -78.8
     - -86.6
     - -80.1
     - 3.59
     - 0.012
   * - tt, -100 mV
     - 19.83
     - -76.9
     - -91.1
     - -78.1
     - -3.35
     - -0.031
   * - ss_cold, +100 mV
     - 19.84
     - -73.2
     - -76.4
     - -76.0
     - 4.30
     - 0.037
   * - ss_cold, -100 mV
     - 19.84
     - -73.2
     - -76.9
     - -75.7
     - -3.94
     - -0.038
   * - ff_hot, +100 mV
     - 19.82
     - -77.4
     - -83.6
     - -78.9
     - 2.87
     - -0.052
   * - ff_hot, -100 mV
     - 19.82
     - -77.5
     - -81.1
     - -80.1
     - -2.91
     - 0.027

The output DC takes the sign of the sensor DC and stays near 4 mV: a copy of
the bench at tt run to 20 ms, on the servo before its headroom repairs,
moved it only from 3.81 to 4.02 mV. Four mismatch samples at tt
(``make large-signal``, ``--samples 4``) read -1.17 to 7.46 mV at +100 mV
and -8.40 to 1.20 mV at -100 mV (sigma 4.0 and 4.5 mV), with 19.83 dB and
-76.9 dB of THD or better. Four samples are too few for a 3-sigma figure,
but that spread, if it held, would take a 3-sigma figure past 10 mV; the
servo's own mismatch at zero correction (``servo_offset``) accounts for
about 1 mV of sigma.

The servo's tuning bias settles for about 0.5 ms at tt and 1 ms at ff_hot
after itune stops moving, and a window that starts within that time reads a
second harmonic, so the window starts 0.5 ms after the handover ends. The
-66.1 dB that the earlier bench read at ff_hot, 0.4 ms after a step of the
setting, was this settling. At ss_cold every window from 4.5 to 6.5 ms reads
-74.7 to -75.0 dB, so -73.3 dB there is the amplifier's own distortion.
With the servo held and no sensor DC, the main path alone gave 19.79 dB and
-102.6 dB of THD (HD3 -105.9 dB) at tt.

Model
-----

``model/ccia_model.sv`` is a real-number SystemVerilog model of the amplifier
for system simulation in Icarus. It has the ports of ccia (the sensor
voltages, the four phases, ``rst_vg`` and ``hold`` with their complements, a
``fast`` flag for the servo setting, and the outputs), so the clock logic,
at RTL or at gate level, drives it directly. Its parameters come from block
runs at the corner being modelled: the OTA's open-loop response and DC
transfer on the extracted core through its loop-break ports, the capacitors
and the isolation resistor read from the netlists at that corner, Rfb at its
operating point, Rint's swept current at both settings, the servo
amplifier's swept transfer, and the noise density. ``doc/model.rst`` lists
them and describes how the model works. Run it at a corner with
``signoff sim signoff/ccia.toml model --corner CORNER``, which writes the
parameter files, or take ``tests/cases/model_params_tt.txt`` for tt.

The ``model`` bench compares the model's static gain at 1 kHz with the
transistors' ``.ac`` gain at the same corner (model_agreement), and gives the
THD of 80 mVppd at 1 kHz on 100 mV of sensor DC through the servo handover
(thd). The figures below are from the ``model`` bench in ``make
model-compare`` on the netlists of the Performance table's CI run, and the
transistor figures from that run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Large-signal gain, transistors / model (dB)
     - Large-signal THD, transistors / model (dB)
     - Static gain, transistors / model (dB)
     - Top gain, transistors / model (dB)
     - Glitch depth, transistors / model (%)
   * - tt
     - 19.83 / 19.86
     - -78.8 / -69.2
     - 19.926 / 19.947
     - 19.83 / 19.86
     - 51.1 / 48.7
   * - ss_cold
     - 19.84 / 19.87
     - -73.2 / -73.4
     - 19.939 / 19.952
     - 19.84 / 19.86
     - 52.0 / 58.4
   * - ff_hot
     - 19.82 / 19.88
     - -77.4 / -71.6
     - 19.875 / 19.921
     - 19.81 / 19.88
     - 47.3 / 32.4

The model agrees with the transistors within 0.07 dB of gain everywhere, and
within 0.2 dB of THD at ss_cold and 5.9 dB at ff_hot. At tt it reads 9.6 dB
more distortion than the transistors, beyond the 6 dB that ``make
model-compare`` allows, so that comparison is listed as open. The model's
second harmonic grows as the servo's correction settles and has no found
source (``doc/model.rst``). The thd row is judged on the model, as the
specification asks, and reads the pessimistic side; the transistors' own
large-signal rows are judged at the three corners.

.. image:: model_compare.png

Mismatch
--------

Mismatch runs use fixed seeds at tt (and at ss_cold for the output common
mode), on the extracted core, from the same CI run as the Performance
table:

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Mean
     - Sigma
     - Mean +- 3 sigma
   * - Residual input offset, servo held, pulse phase lines (uV)
     - 20
     - -3.46
     - 0.49
     - -4.92 to -2.00
   * - Output DC from the servo's own mismatch (mV)
     - 30
     - 0.07
     - 0.94
     - -2.74 to 2.88
   * - Output common mode against VDD/2, tt (mV)
     - 30
     - 2.12
     - 5.58
     - -14.6 to 18.9
   * - Output common mode against VDD/2, ss_cold (mV)
     - 30
     - 2.35
     - 6.47
     - -17.1 to 21.8
   * - Gain right after reset release (dB)
     - 3
     - 19.81
     - 0.05
     - 19.78 to 19.87 (range)

The residual offset's mean of -3.5 uV comes from the layout's parasitic
capacitance: the schematic reads 0 uV without mismatch. The gain right after
reset is taken with the servo held and cleared until chopping starts, as the
logic does; the output DC then stays within 4 mV of zero.

Crossings
---------

``make crossings`` runs each block's shortest bench and the gain, loop,
noise, servo_corner and servo benches at seven crossings that CI does not
run, on the schematic (``bench/crossings.toml``), here on the netlists of the
Performance table's CI run. Every row holds there:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Noise (nV/rtHz)
     - PM main / CM (deg)
     - Servo fast / slow (Hz)
     - Output DC at +-100 mV (mV)
   * - ss, 1.62 V, 85 C, passives high
     - 19.91
     - 18.8
     - 93.5 / 68.3
     - 489 / 5.9
     - 2.21
   * - ff, 1.62 V, 85 C, passives low
     - 19.86
     - 19.7
     - 92.6 / 60.8
     - 664 / 39.7
     - 2.22
   * - ff, 1.98 V, -40 C, passives low
     - 19.93
     - 14.7
     - 92.7 / 62.4
     - 754 / 9.8
     - 1.70
   * - sf, 1.8 V, 27 C
     - 19.94
     - 16.5
     - 93.2 / 66.0
     - 589 / 7.2
     - 1.51
   * - fs, 1.8 V, 27 C
     - 19.92
     - 17.1
     - 92.9 / 63.9
     - 610 / 12.1
     - 2.12
   * - ff, 1.98 V, 85 C, passives high
     - 19.90
     - 18.3
     - 92.9 / 67.3
     - 476 / 31.3
     - 2.52
   * - ss, 1.62 V, -40 C, passives low
     - 19.93
     - 15.6
     - 94.0 / 65.9
     - 780 / 9.2
     - 1.73

The fast servo corner keeps at least 10% above 400 Hz at every crossing
(475 Hz at ff with 1.98 V, 85 C and high passives). Rint's conductance stays
within 5% over +-0.2 V per side at the hot crossings, but at the fast setting
it departs by up to 15.3% (incremental) and 5.7% (chord) at ss with low
passives and -40 C,
where its devices leave weak inversion (``rint_sweep``). The switch Ron at
ss with low passives is the largest, 1.12 kOhm for CH_in.

Clock logic
-----------

``rtl/chop_clock.sv`` divides ``clk`` by two and delays the phase select
through 32 dlygate4sd3_1 cells. Phase 1 is on while the select and its
delayed copy are both low and phase 2 while both are high, so each phase
turns off on the select edge and the other turns on one chain delay later,
which sets the dead time in both directions. Each phase drives two lines,
one for the input side (CH_in and CH_hp) and one for the output side (CH_out
and CH_fb), each from a clkinv_16 and clkbuf_16 pair fed by one node, so that
each line's true and complement edges stay together and every driver stays
within its Liberty slew and load limits at the slow corner. The start
sequence is a thermometer code in three registers whose bits drive the vg
reset and all-on lines, and any code or select that normal operation never
holds restarts it, so no register state that is not a running state can
start chopping before vg has been reset. It goes through the stock
OpenROAD flow for sky130hd (``flow/``, ``make logic``): every cell that the
RTL names is dont_touch with its output net, ports are not buffered, and the
flow script compares every named cell's type and nets between synthesis and
the routed netlist. The whole circuit simulates the routed netlist, built
into the kit's transistor netlists by ``scripts/gen_spice.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Routing, antenna and DRC violations, changed named cells, OpenSTA
       slew, capacitance and ``check_setup`` findings
     - 0
     - ``flow`` bench, .ci/run of aaf0cdf
   * - Worst slack at ss_n40C_1v60 and ff_100C_1v95, 5% derate
     - 0.750 ns (hold) and 0.205 ns (hold)
     - same run
   * - Worst slew of a phase line at ss_n40C_1v60
     - 1.34 ns against a limit of 1.51 ns
     - ``flow`` bench, ``signoff sim`` of the same netlists
   * - Testbench failures and unknown outputs, RTL and gate level, from
       reset and from each of the 256 register states with rst_n high
     - 0 and 0
     - ``logic`` bench, .ci/run of aaf0cdf
   * - Dead time at the chopper gates, signed, least over every phase line
       and both directions, tt / ss_cold / ff_hot, 5 ns clock edges, each
       line loaded by its own choppers
     - 13.3 / 10.1 / 9.47 ns
     - ``dead_time`` bench with ``trtol=1``, .ci/run of aaf0cdf
   * - p to pb skew, and the line edges, over the corners
     - 0.10 to 0.16 ns; 0.15 to 0.26 ns
     - ``clock`` bench of ``bench/blocks/blocks.toml``, ``signoff sim`` on
       the routed netlist

An overlap reads negative: with no delay chain the ``dead_time`` bench reads
-0.1 ns at tt, and with 2 cells (the planted fault) 0.78, 0.60 and 0.50 ns.
The bench times the chain at ``trtol=1``; at the default tolerance it read
6.2 ns at ss_cold, and at ``trtol=0.3`` the same as at 1.

The testbench (``tb/chop_clock_tb.sv``) checks the phases, the start
sequence, ``servo_hold``, ``chop_en`` and reset, and drives the amplifier
model from the logic's outputs: the output must follow ten times a 10 mVpp,
1 kHz input within 3.5 mV while chopping, in both static phases and under
``servo_hold``, and stay within 1 mV of zero in reset. It runs once on the
RTL and once on the routed netlist.

The whole-circuit benches write ``clk`` out in full to 2 ms as a PWL with
each edge in five collinear segments (``bench/clock_pwl.inc``, generated by
``scripts/gen_clock_pwl.py``), and must stop before 2 ms. ngspice's PULSE
source can drop the breakpoint at the end of an edge when a time point lands
a rounding error before it, and then crosses the whole edge in one step; with
a single segment of 5 ns the transient crosses the clock buffer's switching
in steps of 0.5 to 2 ns. A repeating PWL took its period as a rounding error
under 10 us, and at 1090 us found no segment and read the value of another
source for one time point. In each case a flip-flop could land in the wrong
state, which ran the start sequence again or swapped the phases (doc/design_notes.rst,
"Registers lost their state at some clock edges" and "The clock source read
1.8 V for one time point at 1090 us"). With this source the top bench takes
5 ns clock edges at every corner. It also sets ``xmu=0.4``: with the
default of 0.5, the vg reset register flipped 13 ns after one clock edge at
ss_cold as the line drivers switched, and the start sequence ran again
(doc/design_notes.rst).

Review runs
-----------

``make reviews`` runs the benches of ``bench/reviews.toml`` on the extracted
core, outside CI. Each answers a case of the design review
(``doc/design_review.rst``):

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - Case
     - Result
   * - ``static_hold``
     - Static phase 1 with 5 mV forced at the OTA gate for 1 ms, servo held
       as with ``chop_en`` low, then released
     - Held, hp stays within 1 nV of zero at tt; released, it runs to
       -1.52 V
   * - ``servo_fit``
     - Time constant of the output after a 10 mV sensor DC step, fast
       setting, chopping, against ``servo_corner``
     - 605 Hz against 633 Hz at ff_hot, the corner the review names (4.6%
       lower); 571 against 601 Hz at tt (5.1%) and 539 against 572 Hz at
       ss_cold (5.8%)
   * - ``step_reset``
     - Sensor common mode stepped by 0.2 V under reset, then a 1 kHz tone
     - 19.83 dB at tt and 19.85 dB at ss_cold, vg within 18 mV of VCM
   * - ``vg_drift``, ``vg_level``
     - Net current into vg while chopping 80 mVppd, and gain and noise with
       that current applied
     - 3.4 pA a side at ff_hot moves vg by 14 mV (gain 19.87 to 19.93 dB,
       noise 19.4 to 19.5 nV/rtHz); 0.02 pA at ss_cold
   * - ``itune_range``
     - Servo corner over itune from 0.05 to 100 nA
     - The table under Pins
   * - ``servo_noise_inband``
     - The servo's output noise in the signal band, referred to the input
       (static .noise, running minus held, slow setting)
     - 16.9 / 15.0 / 25.5 nV/rtHz at 1 kHz and 13.0 / 11.5 / 14.5 nV/rtHz
       at 5 kHz at tt / ss_cold / ff_hot (``signoff sim``, present netlists)
   * - ``spectra``
     - Gain against frequency at both settings and the noise density, for
       the plots below
     - 16.72 nV/rtHz at 50 kHz, static phase 1, tt

The last but one is a limitation that the noise row cannot show. The
specification's noise figure is the static ``.noise`` estimate at 45 to
55 kHz, where the OTA's noise sits while chopping. The servo's own output
noise, however, reaches the output in the signal band through CH_hp and
CH_out, and adds to the chopped OTA noise there. At 1 kHz it is Rint's
noise integrated on Cint at the slow setting together with the isolation
resistors' noise, which is nearly flat and makes most of it at 5 kHz.

Layout
------

.. image:: ccia_core_layout.png

The chopped OTA core, ``ccia_core`` (``netlist/ccia_core.sp``), holds the OTA,
the CMFB and the four choppers, and is drawn by ``layout/ccia_core.py``
(``make layout``), which reads every device's width, length and finger count
from the netlists. The core measures 443.3 um by 204.6 um (90,677 um2).
From the left, CH_in and CH_hp face the capacitors, then come the tail with
the OTA's bias, the input pair, the folding sinks with the cascodes and
output sources, the CMFB, and CH_out and CH_fb at the outputs. The input
pair is split into units of 80 um, ABBA over BAAB with dummies at both ends
and equal wiring for both devices. The phase lines run as two met3 buses
along the chopper row, one under CH_in and CH_hp and one under CH_out and
CH_fb, each with its own pins, with a vss line between the buses and the
gate nets.
The CMFB's integrating gate (gc) is kept short and has no coupling to the
outputs or the phase lines.

The tail and the CMFB's tails are drawn with fewer, wider fingers than their
``nf`` to keep the extracted netlist small. Every mirror keeps the netlist's
finger width, because the models' narrow-width terms change a mirror's ratio
by several percent otherwise. ``signoff run signoff/ccia_core.toml`` passes
DRC (the kit's KLayout deck and Magic's full rules), LVS (140 devices, 25
ports) and extraction, and its planted fault (one finger of the input pair on
the other gate net) is caught by LVS.

Changes from the 3.3 V design
-----------------------------

Output swing
   The 1.8 V supply halves the swing: the outputs and the servo swing
   VCM +- 0.3 V per side at 1.62 V.

Servo range
   The 3.3 V design sets the range with a 1 V integrator swing. Here
   Chp = Cin/5, so +-100 mV of sensor DC needs +-0.25 V per side from the
   servo, inside its swing at every corner.

Capacitors
   Every capacitor is cap_mim_m3_1 built from one 1 pF unit cell
   (22.21 um square), with the bottom plate on the low-impedance side.

Pseudo-resistors
   The fixed diode-connected stacks of the 3.3 V design (its Section III.D)
   change by more than four decades between -40 and 85 C here, and a fixed
   Rfb left the virtual ground at the mercy of leakage. Both Rfb and Rint are
   current-tuned stacks: Rint from ``itune``, Rfb from a nA mirror of
   ``ibias``. The servo's clear switch is a T-switch so that it does not leak
   into the summing node at 85 C.

Switches
   At 1.62 V every chopper node sits near 0.81 V, where standard-Vt devices
   are off. The switches are lvt devices sized at ss_cold, traded between Ron
   noise (CH_in) and charge injection.

Limitations
-----------

- The servo's own output noise reaches the signal band, which the noise
  row's static estimate at 45 to 55 kHz does not show: 16.9 nV/rtHz at
  1 kHz at tt and 25.5 nV/rtHz at ff_hot, referred to the input, slow
  setting. It adds in power to the chopped OTA noise. It is listed as open.
- The slow servo corner rises to about 40 Hz at 85 C (ff_hot), because the
  lvt stack devices conduct at zero Vsg there.
- The servo's transient corner sits 4.6% below the ``servo_corner`` figure
  at ff_hot, 5.1% at tt and 5.8% at ss_cold, because its reservoirs do not
  fully recharge within a chopper half period and the ``.ac`` response
  peaks slightly above its corner. The fast setting keeps 10% above 400 Hz at every crossing by the
  ``.ac`` figure.
- At the fast setting Rint departs from linear by up to 15.3% (incremental)
  at -40 C with low passives, where its devices leave weak inversion.
- The servo leaves 1.7 to 4.3 mV of differential output DC at +-100 mV of
  sensor DC over the corners and crossings, within the 10 mV row.
- A leakage of about 21 pA on ``itune`` moves the slow corner by 10%.
- The model is differential only and has no offsets. Its THD through the
  servo handover is within 0.2 dB of the transistors' at ss_cold, 5.9 dB
  above it at ff_hot and 9.6 dB above it at tt.
- Rint's input-end current sinks leave saturation at the fast setting with
  an output at its low swing end at ss_cold (-5.8 mV of margin), which is
  listed as open. At the slow setting they keep 183 mV.
- The clock logic has no power-on reset: hold ``rst_n`` low while the
  supply rises. A power-up straight into a running state cannot be told
  from normal operation, and runs on without the vg reset.
- A step of ``itune`` from the fast to the slow setting leaves part of the
  signal as output DC: use the handover profile.
- Benches that clock the logic must write the clock edges as segmented
  PWL written out in full (see Clock logic): with ngspice's PULSE source,
  one 5 ns segment or a repeating PWL, the kit's flip-flops can land in the
  wrong state.
- At ngspice's default tolerances the whole-circuit dead time reads up to
  5 ns short at ss_cold (5 ns in the top bench, against 10.1 ns in the
  ``dead_time`` bench with ``trtol=1``); the ``dead_time`` and clock
  benches run with ``trtol=1``.
