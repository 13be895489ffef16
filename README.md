# hsls

hsls is a floating high-side level shifter IP for the SKY130 gate-driver macros of a motor-control
chip. It carries a 1.8 V command referred to ground into a 5 V domain that rides on a switch node
between 0 and 5 V, and drives a 1 pF pre-driver load within 6 ns from -40 to 125 C. It is a
pulse-triggered SR latch: each edge of IN becomes a short current pulse from an improved Wilson
current mirror, a floating PMOS mirror carries the pulse into the floating domain, and the pulse
sets or resets a symmetric latch. A replica branch and unity-gain clamps keep the latch still while
the switch node slews, and a small sequencer resets the latch on enable and refreshes it every 64
clocks. The core, the whole floating domain from the sinks to the buffer, is drawn by one Magic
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
                    |  edge to pulse|----->| hsls_sink |----->|  cascoded   |------>|  drive     |      |  QB dummy   |   to VSSH
                    |  boosted gates| REPG +-----------+  DX  |  outputs,   |       +------------+      +-------------+
                    |               |----->| replica   |----->|  replica,   |
                    +---------------+      | sink      |      |  clamps     |<-- VM
                                    VB --> +-----------+      +-------------+
                    +------------+                            +------------+
              VH -->| hsls_vbias |--> VB = VH/2         VH -->| hsls_vmid  |--> VM, a third of VH above VSSH
                    +------------+                            +------------+
```

## Results

Figures from `.ci/run` on a clean clone of commit 1215234 with the system's Python first on PATH
(2026-12-23, 8 cores, while a `make sim` ran beside it), at the corners tt, ss_cold and ff_hot,
with the delay rows at -40 C and 125 C and at VSSH of 0 and 5 V. That run ended in SIGNOFF PASS
for hsls_core and SIGNOFF FAIL for hsls, because of two faults of the run itself that the next
commit mends: the out-of-reach records were given as text where the sign-off reads files, and
with /usr/bin first on PATH the sequencer's reset test compiled with the distribution's older
Icarus (sequencer_reset not measured). No full CI run was made after those fixes.

The whole-circuit benches simulate hsls_core, the whole floating domain from the sinks to the
buffer, from its extracted layout, with the pulse generator and the sequencer from their
schematic netlists. The sign-off labels every such row "on the schematic", because part of the
circuit is a schematic; the table gives what each row ran on. The pulse and Wilson benches run on
the schematics of the sinks and the mirror. The device stress, latch and goal rows are the
project's own.

| Row | Limit | Worst | Where | Run on | Status |
|---|---|---|---|---|---|
| Delay, rising, 1 pF | at most 6 ns | 3.465 ns | ss_cold, 125 C, VSSH 0 V | extracted | met |
| Delay, falling, 1 pF | at most 6 ns | 3.662 ns | ss_cold, 125 C, VSSH 0 V | extracted | met |
| Missed or extra edges, 20 MHz | 0 | 0 | every corner | extracted | met |
| Skew | at most 1.5 ns | 0.279 ns | ff_hot, 125 C, VSSH 5 V | extracted | met |
| Core delay, gate to latch node | at most 1.8 ns | 1.58 ns | ss, -40 C, VSSH 0 V | extracted, core alone | met |
| Buffer delay, latch node pulled up to OUT | at most 1.5 ns | 1.26 ns | ss, VSSH 0 V | extracted, core alone | met |
| Latch upsets and OUT excursions at 1 V/ns | 0 | 0 | every corner | extracted | met |
| The same, 30 seeds | 0 | 0 | every sample at tt | extracted | met |
| Settled pulse current, lowest | at least 0.7 | 0.9617 | ss_cold, VSSH 5 V | schematic | met |
| Settled pulse current, highest | at most 1.3 | 1.086 | ff_hot, VSSH 0 V | schematic | met |
| Energy from VH less load charge | at most 60 uW/MHz | 47.04 uW/MHz | tt | extracted | met |
| Static VH current, IN low | at most 1 uA | 0.181 uA | ff_hot, VSSH 5 V | extracted | met |
| Static VH current, IN high | at most 1 uA | 0.220 uA | ff_hot, VSSH 5 V | extracted | met |
| Start-up errors, 10 ns and 10 us ramps, 30 seeds | 0 | 0 | every corner and sample | extracted | met |
| Function errors, whole circuit | 0 | 0 | every corner | extracted | met |
| Wilson loop phase margin | at least 45 deg | 84.3 deg | ss_cold | schematic | met |
| Latch hold, one diode | at least 10 uA | 12.5 uA | ss_cold, 125 C | extracted | met |
| Latch flip, one diode | at most 38 uA | 31.25 uA | ff_hot, -40 C | extracted | met |
| g5v0d10v5 gate to source, drain or body | at most 5.5 V | 6.115 V | ff_hot | extracted | out of reach, in signoff/pending |
| Drain-extended NMOS drain to source | at most 10.5 V | 6.757 V | ff_hot | extracted | met |
| g5v0d10v5 PMOS drain to source | at most 5.5 V | 5.774 V | ff_hot | extracted | out of reach, in signoff/pending |
| Thin-oxide pairs above VDDL | at most 50 mV | 159.6 mV | ss_cold | extracted | out of reach, in signoff/pending |
| MIM capacitor voltage | at most 5 V | 3.77 V | ff_hot | extracted | met |
| Delay, rising and falling, stretch | at most 4 ns | 3.662 ns | ss_cold, 125 C, VSSH 0 V | extracted | met, printed |
| Latch upsets at 2 V/ns, stretch | 0 | 0 | every corner | extracted | met, printed |
| Goal: delay, rising | at most 3.0 ns | 3.465 ns | ss_cold, 125 C, VSSH 0 V | extracted | missed, printed |
| Goal: delay, falling | at most 3.0 ns | 3.662 ns | ss_cold, 125 C, VSSH 0 V | extracted | missed, printed |
| Goal: skew | at most 0.3 ns | 0.197 ns | ss_cold, 125 C, VSSH 0 V | extracted | met, printed |
| Model delay error against the whole circuit | at most 10% | 2.399% | ss_cold | model against extracted | met |
| Sequencer testbench failures | 0 | 0 | Icarus | RTL | met |
| Sequencer routing violations, slack | 0, at least 0 ns | 0, hold 0.156 ns fast | OpenROAD | routed | met |

The stress rows are out of reach: VH at the top of its range, 5.5 V above VSSH, equals the rating
of the g5v0d10v5 devices, so any stage that swings the whole floating supply overshoots it. The
figures also grew with the edge-triggered front end, whose window chains overshoot their rails by
0.3 to 0.6 V (design notes, Window chains of the edge detectors), which is not yet mended.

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

The clean-clone run of commit 1215234 took 34 minutes 15 seconds in all, over the 30-minute aim:
22 minutes 4 seconds for the whole circuit's specification and 11 minutes 29 seconds for its
three planted faults, with a `make sim` of 6 minutes running beside it on the same cores. The
stress bench now puts breakpoints every 10 ps around each edge and takes about 5 minutes a corner
in place of 30 s, and the latch bench adds four runs. The table below is the earlier run of
commit 6d706fa and was not remade: each bench's number of runs, the sum of their wall times while
up to eight ran side by side, and the longest single run.

| Bench | Runs | Sum of runs (s) | Longest run (s) |
|---|---|---|---|
| delay | 12 | 419 | 60 |
| early_ns | 3 | 187 | 67 |
| early_us | 3 | 498 | 178 |
| energy | 1 | 43 | 43 |
| function | 3 | 566 | 195 |
| model | 3 | 713 | 242 |
| pulse | 6 | 37 | 6 |
| seq_flow | 1 | 62 | 62 |
| seq_reset | 1 | 5 | 5 |
| seq_tb | 1 | under 1 | under 1 |
| slew | 33 | 571 | 22 |
| slew2 | 3 | 47 | 16 |
| startup_ns | 33 | 701 | 25 |
| startup_us | 33 | 949 | 32 |
| static | 2 | 13 | 7 |
| stress | 3 | 90 | 31 |
| wilson | 3 | 2 | 1 |
| core, in signoff/hsls_core.toml | 6 | 27 | 5 |
