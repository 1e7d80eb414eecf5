Real-number model
=================

``model/ccia_model.sv`` is a real-number SystemVerilog model of ccia with its
5 pF loads. It runs in Icarus (``iverilog -g2012``) at the fixed time step of
its parameter file, with ``timescale 1ns/1ps``. Every parameter is taken from
block simulations at the corner being judged, never from the closed-loop
results that the model is compared with.

How it works
------------

The model keeps the differential voltage of each node of the signal path and
the per-side capacitance between nodes, as in ``netlist/ccia.sp``:

- CH_in drives the Cin bottom plate with the sensor voltage times the phase
  sign (+1 in phase 1, -1 in phase 2).
- The OTA is a transconductance into its own output capacitance Cota. Its
  current is the short-circuit current for the gate voltage, delayed by the
  folding-node pole, less the short-circuit current for the gate voltage that
  the present output level needs. The second table is the OTA's swept DC
  transfer read backwards, so the output settles on that curve and stops at
  its swing. In small signal this gives gm (vg - vout/A0).
- CH_out joins the OTA output to the 5 pF loads and CH_fb joins both to
  Cfb, so while a phase is on these nodes are one. CH_hp joins Chp's bottom
  plate to the servo reservoir. When a phase begins, the charge of each
  joined group is kept, and the node voltages follow from it. In the dead
  time every chopper is open: vg and the capacitor plates hold, and the OTA
  drives its own node alone. The glitch at each edge therefore comes from
  Cota and the dead time, as in the transistors.
- With every gate on (reset), each chopper shorts its two sides, and
  ``rst_vg`` ties vg to VCM.
- Rfb is a conductance from the feedback node to vg.
- The servo integrates Rint's current onto Cint. Rint is a table of current
  against voltage per side at each setting. Between the settings the
  current is interpolated geometrically in the log of itune (``fast``), as
  the stack's subthreshold devices follow it. The summing node
  follows from the charge on Cint through the servo amplifier's swept
  transfer, so the output clips at the amplifier's swing. The output reaches
  the reservoir through the 100 kOhm isolation resistor. While ``hold`` is
  high, Cint is cleared and the reservoir goes to VCM.
- Input-referred noise is a seeded Gaussian sequence, scaled to the .noise
  density and the step, added to the sensor voltage.

Only differential quantities are modelled. The output common mode is VDD/2,
and offsets (the OTA's, the servo's, charge injection) are left out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input, real
     - sensor-side input voltages, common mode VDD/2
   * - p1, p1b, p2, p2b
     - input
     - chopper phases from ``rtl/chop_clock.sv``; p1 and p2 high together is
       the reset state with every gate on, both low is the dead time
   * - rst_vg, rst_vg_b
     - input
     - high ties vg to VCM
   * - hold, hold_b
     - input
     - high holds the servo at zero correction
   * - fast
     - input, real
     - servo setting: 1 fast (itune 28 nA), 0 slow (0.2 nA), and between
       them ln(itune / 0.2 nA) / ln(140)
   * - outp, outn
     - output, real
     - outputs, common mode VDD/2
   * - PARAMS
     - parameter
     - parameter file, ``params.txt`` by default
   * - SEED
     - parameter
     - seed of the noise sequence

Parameters
----------

``scripts/model_bench.py`` writes the parameter file from three ngspice runs
at the corner (``model_ota``, ``model_servo`` and ``model_rint``), each with
the kit's models and the extracted core that signoff supplies. The servo
amplifier takes its current from the bias block, and the hold switches'
resistance comes from the whole servo held, as in the amplifier. The table
below is written by the same bench at tt (``make model-params``), together
with the parameter file that the clock logic's testbench reads.

.. include:: model_values.rst

The OTA runs use the drawn core with its bias block alone, because DC sweeps
of the whole ccia needed gmin stepping at every point.

Benches
-------

The command bench ``model`` of ``signoff/ccia.toml`` runs at each corner.
After the block runs it runs the transistors' static .ac gain of ccia at
1 kHz in phase 1 (as ``bench/gain.sp``), then the model twice:

- a 1 mV peak differential tone at 1 kHz in static phase 1, slow servo,
  20 ns step, fitted from 0.1 to 2.1 ms by ``scripts/sine_fit.py``, gives
  ``model.gain_db`` and ``model.gain_error_db``;
- 80 mVppd at 1 kHz on 100 mV of sensor DC with the phase drive of
  ``bench/chopping.inc``, the itune handover of ``bench/handover.inc`` (read
  from that file, and checked against the two settings), 10 ns step, gives
  ``model.thd_db`` (harmonics 2 to 5), ``model.hd2_db`` and
  ``model.hd3_db`` from a joint fit of harmonics 1 to 5, offset and drift
  over the two periods from ``measure_start`` (4.5 to 6.5 ms).

At tt the bench also reads ``tests/cases/model_params_tt.txt``, the
parameter file of the clock logic's testbench, and prints how many of its
parameters differ from its own by more than 1% (``model.params_stale``, a
table counting as one parameter). The row ``model_params_current`` holds that
count at 0, so a design change that moves the model must come with a new
file from ``make model-params``. The noise run is a copy of
``bench/gain.sp`` with a few lines replaced, and the bench stops with an
error when a line to be replaced is not found.

The command exits non-zero when a simulation fails or a figure can't be
made. The model itself stops with an error on a missing, incomplete or
garbled parameter file. It takes about 3 CPU minutes a corner, most of it in
the OTA's DC sweeps.

Against the transistors
-----------------------

``make model-compare`` runs the bench at the three corners with
``MODEL_COMPARE=1``, which adds the stimulus of ``bench/top.sp`` (10 mV peak,
the logic's start sequence, the corner's dead time, 2.5 ns step), and writes
``build/model_compare/compare.md`` against the recorded transistor figures in
``model/transistors.toml``. The model must agree within 0.2 dB of gain and
6 dB of THD. The figures below are transistors against model, from the
transistor runs of the .ci/run of commit aaf0cdf on the extracted core
(the dead time from its ``dead_time`` bench) and one ``make model-compare``
of the same netlists:

.. list-table::
   :header-rows: 1

   * - Corner
     - Large-signal gain (dB)
     - Large-signal THD (dB)
     - Top gain (dB)
     - Glitch depth (%)
     - Glitch width (us)
   * - tt
     - 19.83 / 19.86
     - -78.8 / -69.2
     - 19.83 / 19.86
     - 51.1 / 48.7
     - 0.11 / 0.14
   * - ss_cold
     - 19.84 / 19.87
     - -73.2 / -73.4
     - 19.84 / 19.86
     - 52.0 / 58.4
     - 0.13 / 0.12
   * - ff_hot
     - 19.82 / 19.88
     - -77.4 / -71.6
     - 19.81 / 19.88
     - 47.3 / 32.4
     - 0.15 / 0.16

Gain agrees within 0.07 dB everywhere, and THD within 0.2 dB at ss_cold and
5.9 dB at ff_hot. At tt the model reads 9.6 dB more distortion than the
transistors, so make model-compare still fails there and the comparison
stays on ``signoff/pending``. The model's THD rises as the correction reached
by the servo settles (with the step of the setting run to 40 ms its HD2 rose
from -83 to -78 dB), it reads -94 dB of HD2 with no sensor DC, and it moves
by up to 5 dB with the start of its window. The source of that second
harmonic in the model has not been found. The row thd is judged on the
model alone, which is now the pessimistic side at every corner; the
transistors' large-signal THD is judged by its own rows.
