# jujchopfrontend

jujchopfrontend is a capacitively coupled chopper instrumentation amplifier
(CCIA) with a DC servo loop, designed at transistor level in the SKY130 1.8 V
devices. It is the preamplifier of an eddy-current inspection chip that reads
multiplexed magnetoresistive sensors: 20 dB of gain set by Cin/Cfb = 10 pF /
1 pF, 14.9 to 19.4 nV/rtHz of input noise at the chopping frequency, up to
+-100 mV of sensor DC removed by the servo, and 117 uA from one 1.62 to
1.98 V supply. The topology follows the 0.35 um, 3.3 V design of "Integrated Eddy
Current based Non-destructive Testing System for High-end Applications: A
Capacitively Coupled Chopper Instrumentation Amplifier" (Sections III.B to
III.D), moved to 1.8 V.

```
                CH_in      Cin 10p              OTA             CH_out
 inp/inn --1k--[ TG x4 ]--||--+-vg--[ folded cascode ]--[ TG x4 ]--+-- outp/outn
 (sensor)                     |      PMOS lvt pair   ^              |   (5 pF each)
                              |  reset to VCM        | cmc          |
                              |               [ DDA CMFB ]          |
                              +--||-- Cfb 1p --+--[ CH_fb ]---------+
                              +-- Rfb (tuned) -+                    |
                              +--||-- Chp 2p --[ CH_hp ]--< hp <--[ servo: Rint(itune), Cint 10p ]
 clk 100 kHz --[ chop_clock: /2, non-overlap, reset sequence ]--> p1 p1b p2 p2b (one set a side) rst_vg hold
 ibias 5 uA  --[ bias: mirrors, VCM divider, Rfb gate bias ]--> every block
```

## Results

Figures at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and
C) and ff_hot (1.98 V, 85 C, low R and C); where a row has two cases (both
chopper phases, both signs of DC), the worse is shown. Unless a row says
otherwise, every figure comes from one run of `.ci/run` on a clean clone
(`signoff run signoff/ccia.toml`, configuration ccia, kind models) of commit
aaf0cdf, which ended in `SIGNOFF OPEN` for ccia (every row met but
headroom_swing_fast, which is on the pending list) and `SIGNOFF PASS` for
ccia_core: the chopped OTA core is its extracted layout (capacitance only),
the rest of the circuit its schematic.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Gain at 1 kHz, static phases 1 and 2 | 19.7 to 20.3 dB | 19.93 | 19.94 | 19.88 | gain | met |
| Input noise, 45 to 55 kHz, static (.noise estimate) | <= 25 nV/rtHz | 16.8 | 14.9 | 19.4 | noise | met |
| Output DC after 4 ms at +-100 mV input DC, fast servo | <= 10 mV | 1.82 | 2.03 | 1.86 | servo | met |
| Servo corner, fast setting | >= 400 Hz | 603 | 574 | 635 | servo_corner | met |
| Servo corner, slow setting | reported | 7.4 | 7.2 | 39.9 | servo_corner | reported |
| Residual offset, servo held, mean +- 3 sigma, 20 samples; choppers driven by pulse phase lines (1 ns edges, 10 ns dead time, 0.3 ns skew), not the routed logic | +-50 uV | -4.92 to -2.00 |  |  | offset | met |
| Phase margin, main loop, both phases | >= 55 deg | 92.4 | 94.2 | 91.9 | loop | met |
| Phase margin, common-mode loop, both phases | >= 55 deg | 66.6 | 74.6 | 61.2 | loop | met |
| Phase margin, servo amplifier | >= 55 deg | 64.3 | 65.9 | 62.5 | servo_loop | met |
| Start-up from the supply ramp to +-50 mV of VDD/2 | <= 500 us | 75.2 | 80.5 | 64.0 | startup | met |
| THD on the model, 80 mVppd at 1 kHz on 100 mV, through the servo handover | <= -60 dB | -69.2 | -73.4 | -71.6 | model | met |
| Model against transistors, static gain at 1 kHz | <= 0.2 dB | 0.021 | 0.014 | 0.046 | model | met |
| Supply current, chopping | <= 140 uA | 117.0 |  |  | supply | met |
| Whole circuit with logic, gain of 1 kHz while chopping | 19.7 to 20.3 dB | 19.83 | 19.84 | 19.81 | top | met (1) |
| Clock logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 |  |  | logic | met |
| Logic flow: violations, slack slow and fast | 0, >= 0 ns | 0, 0.750, 0.205 |  |  | flow | met |

(1) The routed clock logic, whose dead time comes from one chain of 32 delay
cells on the phase select, with 5 ns clock edges. The whole-circuit benches
write the clock out in full to 2 ms as a PWL with five segments an edge
(`bench/clock_pwl.inc`, from `scripts/gen_clock_pwl.py`): ngspice's PULSE
source could drop the breakpoint at the end of an edge after a rounding
error, and its repeating PWL read another source's value for one time
point at 1090 us, and a flip-flop then lost its state (doc/design_notes.rst,
"Registers lost their state at some clock edges" and "The clock source read
1.8 V for one time point at 1090 us").

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Large-signal gain, 80 mVppd at 1 kHz on +100 mV, through the servo handover | 19.7 to 20.3 dB | 19.83 | 19.84 | 19.82 | large_signal | met |
| Large-signal THD, same runs | <= -60 dB | -78.8 | -73.2 | -77.4 | large_signal | met |
| Large-signal output DC, same runs | +-10 mV | 3.59 | 4.30 | 2.87 | large_signal | met |
| Dead time at the chopper gates, signed, every phase line, routed logic on transistors | >= 5 ns | 13.3 | 10.1 | 9.47 | dead_time | met |
| Least vds - vdsat of the saturated devices, outputs at rest | >= 100 mV | 119.6 | 114.1 | 117.8 | headroom | met |
| Same, outputs at +-0.2 V and servo at +-0.26 V a side, Rint at the slow setting | >= 50 mV | 57.4 | 55.7 | 58.6 | headroom | met |
| Same, Rint's current sinks at the fast setting | >= 50 mV | 288.9 | -5.8 | 573.6 | headroom | not met (2) |
| Output DC from the servo's own mismatch, 30 samples | +-3 mV at 3 sigma | -2.74 to 2.88 |  |  | servo_offset | met |
| Output common mode against VDD/2, 30 samples | +-25 mV at 3 sigma | -14.6 to 18.9 | -17.1 to 21.8 |  | output_cm | met |
| Gain right after reset release, 3 samples | 19.7 to 20.3 dB | 19.78 to 19.87 |  |  | gain_after_reset | met |
| Parameters of the logic testbench's model file more than 1% off | 0 | 0 |  |  | model | met |

(2) Each Rint cell's lvt diode needs 0.61 V of Vsg at ss_cold at the fast
setting, so with an output at its low swing end the cell's sink, whose drain
is the diode's gate, leaves saturation. Three recorded attempts (lower
density in the diode and the stack device, density graded along the stack,
lvt sinks) each lost the slow corner at ff_hot, the stack's linearity or the
fast corner (doc/design_notes.rst, "Rint's input-end sinks leave saturation
at the fast setting"); the row stays on `signoff/pending`.

The drawn core alone (`signoff run signoff/ccia_core.toml`, kind analog)
passes DRC, LVS and extraction, and its gain (core_gain) is 19.93 to
19.96 dB at the three corners in both phases, signed by its in-phase part.
The planted faults are caught in the same run: CH_fb wired straight (gain,
and core_gain in ccia_core), the OTA's output swing lost (the model's THD),
the servo's outputs swapped (the signed servo corner), a delay chain of 2
cells (dead time), the hold that ignores chop_en (the logic bench), and a
pair finger on the wrong gate (LVS). Items not met are listed in
`signoff/pending` with their reasons and figures: Rint's sinks at the fast
setting, the servo's in-band noise and the model's THD against the
transistors'. Both stretch rows are met: the residual offset within 10 uV
and the noise within 20 nV/rtHz.

## Layout

The chopped OTA core (OTA, CMFB and the four choppers, `netlist/ccia_core.sp`)
is drawn by one klayout.db script, `layout/ccia_core.py`, which reads every
device's size from the netlists. It measures 443.3 um by 204.6 um
(90,677 um2). The input pair is a common-centroid array (ABBA over BAAB, with
dummies at both ends), the phase lines run as two met3 buses along the
chopper row, one under CH_in and CH_hp and one under CH_out and CH_fb,
with a vss line between the buses and the gate nets, and the
CMFB sits at the output side. `signoff run signoff/ccia_core.toml` passes DRC
(the kit's KLayout deck and Magic's full rules), LVS and extraction, and the
core alone closed with 10 pF and 1 pF (core_gain) gives 19.93 to 19.96 dB at
the three corners in both phases on its extracted netlist. Every row of
`signoff/ccia.toml` simulates the extracted core (capacitance only).

![Core layout](doc/ccia_core_layout.png)

## Clock logic flow

The clock logic (`rtl/chop_clock.sv`) goes through the stock
OpenROAD-flow-scripts for sky130hd, configured by `flow/config.mk` and
constrained by `flow/chop_clock.sdc` (100 kHz clk). `flow/run_flow.py` runs
the flow in a clean work folder, counts the routing, antenna and DRC
violations (the kit's `sky130A_mr.drc` with front-end, back-end and off-grid
rules), and times the final design with OpenSTA at the slow
(ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners, one corner at a
time, with a 5% derate. `make logic` runs it in `build/flow` and makes the
whole circuit's logic netlist from the final netlist; the `flow` bench of
`signoff/ccia.toml` runs it again under its own run folder.

Every cell that the RTL instantiates by name (the clock buffer, the select
inverters, the phase NORs, the delay cells, the gate NORs and the line drivers)
is kept dont_touch from synthesis on, together with its output nets, and the
ports are not buffered. The script counts every named cell that the flow
changed, removed or moved off its nets as a violation, and so is every slew,
capacitance or `check_setup` finding of OpenSTA at either corner, and any
line of those reports that it cannot read. The logic has no combinational
loop: the dead time comes from one delay chain on the phase select, and the
path from the select register through the chain to every phase line is
timed. Each phase drives two lines (input side and output side), each from
a clkinv_16 and clkbuf_16 pair, and the SDC loads every line with its
choppers' gates, its bus in the core and its route.

| Figure | Limit | Value |
|---|---|---|
| Routing, antenna and DRC violations, changed named cells, slew and capacitance findings | 0 | 0 |
| Worst setup or hold slack, slow corner | >= 0 ns | 0.750 ns (hold) |
| Worst setup or hold slack, fast corner | >= 0 ns | 0.205 ns (hold) |
| Worst slew of a phase line, slow corner | <= Liberty limit | 1.34 ns against 1.51 ns |

These figures come from the `flow` bench of the `.ci/run` of aaf0cdf (the
slew from `signoff sim signoff/ccia.toml flow` of the same netlists), which
took 78 s of wall time.

## Getting started

The project needs these tools, all present on the `chip` machines it is
built on:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command: runs every bench at every corner and judges each figure against the locked limits, and runs DRC, LVS and extraction of the drawn core |
| ngspice 45 | every analog bench |
| KLayout's Python module (`$PYTHON_EXE`) | the core's layout script and its picture |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the core, run by `signoff` |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with its Yosys, OpenROAD and OpenSTA | the clock logic's synthesis, place and route, and its timing at the slow and fast Liberty corners |
| Icarus Verilog | the clock logic's RTL and gate-level testbench |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and standard cells |
| Python 3 with `venv` | measurement and plot scripts; numpy, matplotlib and pytest come from PyPI into `build/venv` |

Two commands do all the set-up and work on a fresh machine:

```
make        # clock logic through the flow, core layout, then the whole circuit at typical: prints its gain, writes doc/top_tt.png
make test   # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.
Longer records run outside CI and keep their logs in `build/`:

| Target | Runs |
|---|---|
| `make logic` | the clock logic through the stock OpenROAD flow in `build/flow`, then its routed netlist to `build/logic/chop_clock.v` and `chop_clock.sp` |
| `make layout` | `layout/ccia_core.py`, writing `build/layout/ccia_core.gds` (never committed) |
| `make layout-png` | the layout picture `doc/ccia_core_layout.png` |
| `make blocks` | the block benches of `bench/blocks/` at the three corners |
| `make crossings` | each block's shortest bench and the gain, loop, noise, servo_corner and servo benches at the crossings of `bench/crossings.toml` |
| `make large-signal` | the large-signal gain, THD and output DC through the servo handover at the three corners and both signs of sensor DC, and 4 mismatch samples of each sign at tt |
| `make reviews` | the review runs of `bench/reviews.toml` (servo hold, servo time constant, common-mode step under reset, vg drift, itune range, in-band servo noise, spectra) |
| `make model-compare` | the model beside the recorded transistor figures of `model/transistors.toml` at the three corners |
| `make model-params` | the model's parameter file at tt that the clock logic's testbench reads, `tests/cases/model_params_tt.txt`, and the parameter table of `doc/model.rst`, `doc/model_values.rst`; the row model_params_current fails when the committed file is stale |
| `make plots` | the datasheet's gain, noise and servo-settling plots from runs at tt |

![Whole-circuit outputs at tt](doc/top_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| inp, inn | input | sensor, differential, residual DC up to +-100 mV, band to 5 kHz |
| outp, outn | output | differential, common mode VDD/2, 5 pF per side |
| clk | input | 100 kHz clock |
| rst_n | input | low: every chopper gate on, vg tied to VCM, servo held |
| chop_en, phase | input | chop_en low holds the choppers static in the phase that `phase` selects (0: phase 1) and holds the servo |
| servo_hold | input | high holds the servo at zero correction |
| ibias | input | 5 uA into the chip |
| itune | input | servo tuning current into the chip: 28 nA fast (corner about 600 Hz at tt), 0.2 nA slow (about 7 Hz at tt), lowered from one to the other over 3 ms by the profile of the datasheet's "Servo handover"; 0.05 to 40 nA in use, and 21 pA of leakage moves the slow corner by 10% |

Hold `rst_n` low while the supply rises: the logic has no power-on reset.
After `rst_n` rises, the logic keeps vg tied for two more clock periods,
releases it with every chopper gate still on for one period, and then starts
chopping in phase 1. The same sequence runs whenever `chop_en` rises, and
from any register state that normal operation never holds. Switch sensors
with `rst_n` low, settle at the fast servo setting, lower `itune` to the slow
setting along the datasheet's handover profile, and measure from 0.5 ms
after it ends.

## Bench CPU time

The `.ci/run` of commit aaf0cdf on a clean clone with an empty HOME took
24 minutes on eight cores and 92 CPU minutes of user time, with no other
work on the machine. A 2-core machine needs about 50 minutes for the same
run. Eight simulations at once slow each one down here: eight copies of one
offset sample took 1.3 to 1.7 times its CPU time alone, so on a loaded
machine the same run takes about 120 to 160 CPU minutes, under the 200 that
keep a 2-core machine inside CI's limit.

The table gives the elapsed time of each single-threaded run of that CI run,
from its files' times, with up to eight runs sharing the machine:

| Bench | Runs | Elapsed per run |
|---|---|---|
| large_signal | 3 corners | 4.4 to 5.0 min |
| top | 3 corners | 3.3 to 4.9 min |
| model | 3 corners | 2.7 to 3.1 min |
| servo | 6 (3 corners, both signs of DC) | 2.3 to 2.7 min |
| supply | 1 at tt | 58 s |
| startup | 3 corners | 21 to 58 s |
| gain_after_reset | 3 mismatch samples at tt | 36 to 46 s |
| dead_time | 3 corners | 41 to 46 s |
| offset | 20 mismatch samples at tt | 20 to 29 s |
| headroom | 3 corners | 14 to 24 s |
| output_cm | 60 mismatch samples at tt and ss_cold | 2 to 5 s |
| loop, gain, noise, servo_corner, servo_loop | 24 runs | 3 to 12 s |
| servo_offset | 30 mismatch samples at tt | 1 to 2 s |
| flow | 1 | 78 s (and once more in `make logic`) |
| logic | 1 | 52 s |
| faults | 5 in ccia (568 s), 2 in ccia_core (9 s) | each reruns its row at every corner in a copy |

The large-signal runs were one at tt until their rows covered three corners
and their stimulus took the 3 ms servo handover, which added about 12 CPU
minutes. The whole-circuit runs (top and supply) were half of the CPU time
before the clock logic took one delay chain in place of two and the SPICE
netlist merged the kit cells' parallel fingers (doc/design_notes.rst, "Two
delay chains set most of the whole circuit's CPU time"); the run of commit
343fa17 took 62 minutes and 262 CPU minutes with other simulations on the
machine, and that of 37521ea 21 minutes and 104 CPU minutes on an idle one.

## Documents

- `doc/datasheet.rst`: the design, its figures per corner, the layout, the
  large-signal, mismatch and crossing results, and what changed from the
  3.3 V design.
- `doc/model.rst`: the real-number model, its parameters and where each
  comes from.
- `doc/design_review.rst`: the faults found in the plan and the tests that
  cover them.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
