# hsls

hsls is a floating high-side level shifter IP for the SKY130 gate-driver macros of a motor-control
chip. It carries a 1.8 V command referred to ground into a 5 V domain that rides on a switch node
between 0 and 5 V, and drives a 1 pF pre-driver load within 6 ns from -40 to 125 C. It is a
pulse-triggered SR latch: each edge of IN becomes a short current pulse from an improved Wilson
current mirror, a floating PMOS mirror carries the pulse into the floating domain, and the pulse
sets or resets a symmetric latch. A replica branch and unity-gain clamps keep the latch still while
the switch node slews, and a small sequencer resets the latch on enable and refreshes it every 64
clocks. With the mode pin DGL high, the pulse generator filters pulses shorter than about 1.5 ns off
IN with two IREF-starved ramps, at the cost of that much more delay on every edge. The core, the whole floating domain from the sinks to the buffer, is drawn by one Magic
script ([layout/hsls_core.tcl](layout/hsls_core.tcl)) and simulated from its extraction. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and the design notes and review are in [doc/](doc).

```
              VDDL domain (ground referred)          |  floating domain, one deep n-well at VH, p-well at VSSH
                                                     |
 CLK --> +-----------+ RFS                           |
 EN  --> | hsls_seq  |------+                        |
         +-----------+ INIT |                        |
                            v                        |
 IN  -------------> +---------------+ SETG +-----------+  DS  +-------------+ SP,SN +------------+ Q,QB +-------------+
                    | hsls_pulsegen |----->| hsls_sink |----->| hsls_mirror |------>| hsls_latch |----->| hsls_buffer |--> OUT
 IREF <------------ |  IREF diode,  | RSTG +-----------+  DR  |  diodes,    | RP,RN |  push-pull |      |  tapered,   |   1 pF
 DGL -------------> |  edge to pulse|----->| hsls_sink |----->|  cascoded   |------>|  drive     |      |  QB dummy   |   to VSSH
                    |  boosted gates| REPG +-----------+  DX  |  outputs,   |       +------------+      +-------------+
                    |               |----->| replica   |----->|  replica,   |
                    +---------------+      | sink      |      |  clamps     |<-- VM
                                    VB --> +-----------+      +-------------+
                    +------------+                            +------------+
              VH -->| hsls_vbias |--> VB = VH/2         VH -->| hsls_vmid  |--> VM, a third of VH above VSSH
                    +------------+                            +------------+
```

## Results

Figures from `.ci/run` on a clean clone of commit e3f7bea with the system's Python first on PATH
and an empty HOME (2026-12-24, 8 cores, nothing else running), at the corners tt, ss_cold and
ff_hot. The delay, short-pulse and core rows run at -40 C and 125 C and at VSSH of 0 and 5 V, and
the stress rows at ss_cold and ff_hot at both temperatures. The run ended in SIGNOFF PASS for
hsls_core and SIGNOFF OPEN for hsls, with the three stress rows open and every planted fault
caught (2 of 2 and 4 of 4).

The whole-circuit benches simulate hsls_core, the whole floating domain from the sinks to the
buffer, from its extracted layout, with the pulse generator and the sequencer from their
schematic netlists. The pulse generator, which holds the deglitch filter, is not drawn yet, so the
deglitch rows run on its schematic like every other whole-circuit row. The sign-off labels every such row "on the schematic", because part of the
circuit is a schematic; the table gives what each row ran on. The pulse and Wilson benches run on
the schematics of the sinks and the mirror. The device stress, latch, short-pulse and goal rows
are the project's own.

| Row | Limit | Worst | Where | Run on | Status |
|---|---|---|---|---|---|
| Delay, rising, 1 pF | at most 6 ns | 3.504 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Delay, falling, 1 pF | at most 6 ns | 3.535 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Missed or extra edges, 20 MHz | 0 | 0 | every corner | extracted core | met |
| Skew | at most 1.5 ns | 0.0779 ns | tt, -40 C, VSSH 0 V | extracted core | met |
| Core delay, gate to latch node | at most 1.8 ns | 1.601 ns | ss, -40 C, VSSH 0 V | extracted, core alone | met |
| Buffer delay, latch node pulled up to OUT | at most 1.5 ns | 1.49 ns | ss, 125 C, VSSH 0 V | extracted, core alone | met |
| Latch upsets and OUT excursions at 1 V/ns | 0 | 0 | every corner | extracted core | met |
| The same, 30 seeds | 0 | 0 | every sample at tt | extracted core | met |
| OUT pulses that the latch did not make, IN pulses of 0.3 to 3 ns | 0 | 0 | every corner | extracted core | met |
| OUT pulse width against IN, IN pulses of 1.5 ns and longer | within 0.5 ns | 0.3178 ns | ss_cold, 125 C, VSSH 5 V | extracted core | met |
| Settled pulse current, lowest | at least 0.7 | 0.954 | ss_cold, VSSH 5 V | schematic | met |
| Settled pulse current, highest | at most 1.3 | 1.075 | ff_hot, VSSH 0 V | schematic | met |
| Energy from VH less load charge | at most 60 uW/MHz | 57.10 uW/MHz | tt | extracted core | met |
| Static VH current, IN low | at most 1 uA | 0.1509 uA | ff_hot, VSSH 5 V | extracted core | met |
| Static VH current, IN high | at most 1 uA | 0.2390 uA | ff_hot, VSSH 5 V | extracted core | met |
| Start-up errors, 10 ns ramp | 0 | 0 | every corner | extracted core | met |
| Start-up errors, 10 ns ramp, 30 seeds | 0 | 0 | every sample at tt | extracted core | met |
| Start-up errors, 10 us ramp | 0 | 0 | every corner | extracted core | met |
| Start-up errors, 10 us ramp, 30 seeds | 0 | 0 | every sample at tt | extracted core | met |
| Function errors, whole circuit | 0 | 0 | every corner | extracted core | met |
| Wilson loop phase margin | at least 45 deg | 84.3 deg | ss_cold | schematic | met |
| Latch hold, one diode | at least 10 uA | 12.5 uA | ss_cold, 125 C | extracted core | met |
| Latch flip, one diode | at most 38 uA | 31.25 uA | ff_hot, -40 C | extracted core | met |
| g5v0d10v5 gate to source, drain or body | at most 5.5 V | 5.662 V | ff_hot, -40 C | extracted core | out of reach, in signoff/pending |
| Drain-extended NMOS drain to source | at most 10.5 V | 6.813 V | ff_hot, -40 C | extracted core | met |
| g5v0d10v5 PMOS drain to source | at most 5.5 V | 5.662 V | ff_hot, -40 C | extracted core | out of reach, in signoff/pending |
| Thin-oxide pairs above VDDL | at most 50 mV | 159.5 mV | ss_cold, -40 C | extracted core | out of reach, in signoff/pending |
| MIM capacitor voltage | at most 5 V | 3.77 V | ff_hot, 125 C | extracted core | met |
| Delay, rising, stretch | at most 4 ns | 3.504 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met, printed |
| Delay, falling, stretch | at most 4 ns | 3.535 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met, printed |
| Latch upsets at 2 V/ns, stretch | 0 | 0 | every corner | extracted core | met, printed |
| Goal: delay, rising | at most 3.0 ns | 3.504 ns | ss_cold, 125 C, VSSH 0 V | extracted core | missed, printed |
| Goal: delay, falling | at most 3.0 ns | 3.535 ns | ss_cold, 125 C, VSSH 0 V | extracted core | missed, printed |
| Goal: skew | at most 0.3 ns | 0.0312 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met, printed |
| Model delay error against the whole circuit, DGL low and high | at most 10% | 2.509% | tt | model against extracted core | met |
| Deglitch: widest pulse rejected, with every narrower one | at least 1.0 ns | 1.317 ns | ff_hot, 125 C, VSSH 0 V | extracted core | met |
| Deglitch: narrowest pulse passed, with every wider one | at most 3.0 ns | 1.88 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Deglitch: OUT pulse width against IN, passed pulses | within 0.5 ns | 0.4346 ns | ff_hot, 125 C, VSSH 0 V | extracted core | met |
| Deglitch: refreshes left wrong by a rejected glitch | 0 | 0 | every corner | extracted core | met |
| Delay, rising, DGL high | at most 6 ns | 5.637 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Delay, falling, DGL high | at most 6 ns | 5.499 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Missed or extra edges, 20 MHz, DGL high | 0 | 0 | every corner | extracted core | met |
| Skew, DGL high | at most 1.5 ns | 0.1377 ns | ss_cold, 125 C, VSSH 0 V | extracted core | met |
| Delay, both edges, DGL high, stretch | at most 4 ns | 5.637 ns | ss_cold, 125 C, VSSH 0 V | extracted core | missed, printed |
| Sequencer testbench failures | 0 | 0 | Icarus | RTL | met |
| Sequencer routing violations, slack | 0, at least 0 ns | 0, hold 0.156 ns fast | OpenROAD | routed | met |

The stress rows are out of reach: VH at the top of its range, 5.5 V above VSSH, equals the rating
of the g5v0d10v5 devices, so any stage that swings the whole floating supply overshoots it. With
the front end's nodes driven in proportion to their loads, the worst figures at ff are 5.66 V, on
the reset window's last node at the first edge after the bench's operating point, and the front
end's nodes pass their rails by at most about 0.2 V (design notes, Front end sized to its loads).
The 3.0 ns goals are missed because the sense trip that rejects runts at the latch costs about
0.25 ns an edge at ss_cold, 125 C, and the deglitch mode's input selection adds about 0.05 to 0.1 ns
with DGL low. With DGL high every edge waits for the filter's width as well, so the 4 ns stretch
rows of that mode are missed (5.64 ns at ss_cold, 125 C), while the 6 ns limit holds.

The under-voltage hold-low that the architecture plans as the next mode is not built: no
resistor-free detector tried put its rising threshold inside 3.6 to 4.3 V over the corners or
answered a 1 V/us fall within 50 ns on 0.3 uA (design notes, Under-voltage detector). It stands in
signoff/pending, and the stopped-clock rows below stay printed and unmet until it is built.

The orders of power-up that the datasheet rules out are printed as the project's own stretch rows.
With EN high through the VH ramp and CLK running, OUT was low with IN low at the end of every run,
and a refresh after VH was valid came in every run. With CLK stopped, OUT stayed high with IN low
at every corner, where the latch powered up set.

## Use

The project needs ngspice, Yosys (with read_slang), Magic, Netgen, Icarus Verilog, OpenROAD with
its stock flow scripts under `FLOW_HOME`, Python 3 with NumPy and pytest, KLayout's Python module
for the layout plot, matplotlib for the datasheet's curves, the sky130A kit under `PDK_ROOT`, and
`signoff`, the sign-off command that judges every row of the specification. Only a run that ends
in `SIGNOFF PASS` is signed off. While any row or part is open, `signoff run` ends in
`SIGNOFF OPEN` and the open items stand in [signoff/pending](signoff/pending).

Draw the core from layout/hsls_core.tcl (into build/layout) and plot it:

    make layout
    make layout_png

Run each block's shortest bench at the crossings of the ranges, outside CI (the datasheet records
the results):

    make crossings

Run the whole circuit at typical (the delay, static, energy and function benches at tt, 27 C and
VSSH 0 V) and print its main figures as a table. It took 6 minutes 16 seconds with a CI run on
the same eight cores, most of it the function bench:

    make sim

Run the slew bench at 50 V/ns once at tt, ss_cold and ff_hot, and in 30 mismatch seeds at tt,
outside CI (the datasheet records the results under Crossings):

    make slew50

Run the sequencer's testbench and reset test in Icarus, and its OpenROAD flow at 100 MHz with
the slow and fast corners:

    make seq_tb
    make seq_reset
    make flow

Draw OUT pulse width against IN pulse width with DGL low and high at tt and ss_cold, outside CI
(doc/deglitch_width.png):

    make deglitch_width

Fit the delay model at the three corners, run its two long records (duty-cycle distortion over
1 to 99% PWM on a 100 kHz carrier, and delay spread over mismatch draws), and sweep the delay for
the datasheet's curves, all outside CI ([doc/records.rst](doc/records.rst) records the results):

    make model
    make records
    make curves

Run the tests (the sequencer netlist and the layout are built from source, the measurement code
is tested, both sign-off configurations run, and the pending list is printed):

    make check

`.ci/run` runs `make check` after checking for the tools. It installs NumPy and pytest into a
virtual environment under build/venv (with the system's site packages visible), because a
distribution's own Python refuses pip installs into its system site, and puts that environment
first on PATH. It installs python3-venv with apt where the venv module is missing.

## Benches

The clean-clone run of commit e3f7bea took 37 minutes 44 seconds in all on 8 cores, which misses
the project's bound of 30 minutes: about a minute for the build, the tests and hsls_core's
configuration, 28 minutes 18 seconds for the whole circuit's specification and 8 minutes 18 seconds
for its four planted faults. In the same session the benches that the deglitch mode did not change
ran 13 to 45% slower than in the run of commit 8710c55 (slew 1319 s against 994 s, stress 1731 s
against 1363 s, start-up at 10 us 1627 s against 1341 s), so part of the excess is the machine; the
deglitch bench, the delay bench with DGL high and the model's second whole-circuit run add about
2000 s of runs. The table gives each bench's number of runs, the sum of their wall times while up
to eight ran side by side, and the longest single run. The stress bench puts breakpoints every
10 ps around each edge and ramp corner and is the longest single run.

| Bench | Runs | Sum of runs (s) | Longest run (s) |
|---|---|---|---|
| deglitch | 12 | 1032 | 145 |
| delay, DGL low and high | 24 | 1449 | 128 |
| early_ns | 3 | 162 | 78 |
| early_ns_stopped | 3 | 106 | 38 |
| early_us | 3 | 457 | 165 |
| early_us_stopped | 3 | 113 | 45 |
| energy | 1 | 70 | 70 |
| function | 3 | 1218 | 434 |
| latch | 3 | 99 | 35 |
| model | 3 | 941 | 319 |
| pulse | 6 | 56 | 11 |
| seq_flow | 1 | 119 | 119 |
| seq_reset | 1 | 8 | 8 |
| seq_tb | 1 | under 1 | under 1 |
| short_pulse | 12 | 1450 | 133 |
| slew | 33 | 1319 | 50 |
| slew2 | 3 | 119 | 42 |
| startup_ns | 33 | 1006 | 37 |
| startup_us | 33 | 1627 | 92 |
| static | 2 | 20 | 10 |
| stress | 4 | 1731 | 452 |
| wilson | 3 | 2 | 1 |
| core, in signoff/hsls_core.toml | 12 | 112 | 14 |
