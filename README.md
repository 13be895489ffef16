# hsls

hsls is a floating high-side level shifter IP for the SKY130 gate-driver macros of a motor-control
chip. It carries a 1.8 V command referred to ground into a 5 V domain that rides on a switch node
between 0 and 5 V, and drives a 1 pF pre-driver load within 6 ns from -40 to 125 C. It is a
pulse-triggered SR latch: each edge of IN becomes a short current pulse from an improved Wilson
current mirror, a floating PMOS mirror carries the pulse into the floating domain, and the pulse
sets or resets a symmetric latch. A replica branch and unity-gain clamps keep the latch still while
the switch node slews, and a small sequencer resets the latch on enable and refreshes it every 64
clocks. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
                    |  edge to pulse|----->| hsls_sink |----->|  outputs,   |------>|  drive     |      |  QB dummy   |   to VSSH
                    |  boosted gates| REPG +-----------+  DX  |  replica,   |       +------------+      +-------------+
                    |               |----->| replica   |----->|  clamps     |
                    +---------------+      | sink      |      +-------------+
                                    VB --> +-----------+
                    +------------+
              VH -->| hsls_vbias |--> VB = VH/2
                    +------------+
```

## Results

Figures from `signoff run signoff/hsls.toml` on commit 8c5385a (the CI run of 2026-12-23 on 8
cores), at the corners tt, ss_cold and ff_hot, with the delay rows at -40 C and 125 C and at VSSH
of 0 and 5 V. Every block is simulated from its schematic netlist; no layout is drawn yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Delay, rising, 1 pF | at most 6 ns | 1.70 ns | ss_cold, 125 C, VSSH 0 V | met on the schematic |
| Delay, falling, 1 pF | at most 6 ns | 1.98 ns | ss_cold, 125 C, VSSH 0 V | met on the schematic |
| Missed or extra edges, 20 MHz | 0 | 0 | every corner | met on the schematic |
| Skew | at most 1.5 ns | 0.31 ns | ff_hot, 125 C, VSSH 0 V | met on the schematic |
| Latch upsets at 1 V/ns | 0 | 0 | every corner | met on the schematic |
| Latch upsets at 1 V/ns, 30 seeds | 0 | 0 | tt | met on the schematic |
| Settled pulse current, lowest | at least 0.7 | 0.962 | ss_cold, VSSH 0 V | met on the schematic |
| Settled pulse current, highest | at most 1.3 | 1.077 | ff_hot, VSSH 0 V | met on the schematic |
| Energy from VH less load charge | at most 60 uW/MHz | 30.6 uW/MHz | tt | met on the schematic |
| Static VH current, IN low | at most 1 uA | 0.163 uA | ff_hot, VSSH 5 V | met on the schematic |
| Static VH current, IN high | at most 1 uA | 0.129 uA | ff_hot, VSSH 5 V | met on the schematic |
| Start-up errors, 10 ns and 10 us ramps | 0 | 0 | every corner, and 30 seeds at tt | met on the schematic |
| Function errors, whole circuit | 0 | 0 | every corner | met on the schematic |
| Wilson loop phase margin | at least 45 deg | 84.3 deg | ss_cold | met on the schematic |
| Delay, stretch | at most 4 ns | 1.98 ns | ss_cold, 125 C | met on the schematic |
| Latch upsets at 2 V/ns, stretch | 0 | 0 | every corner | met on the schematic |
| Model delay error | at most 10% | | | open, the model is not built |
| Sequencer bench, reset test, routing and slack | | | | open, not built |

The orders of power-up that the datasheet rules out are printed as the project's own stretch rows.
With EN high through the VH ramp and CLK running, OUT was low with IN low at the end of every run.
A refresh after VH was valid came in every run but the 10 us ramp at ss_cold, where the 4 ns time
step of the bench put the simulated sequencer one clock late and no refresh came before the end. That
run is not valid and stands in the pending list. With CLK stopped, OUT stayed high with IN low at tt
and ss_cold, where the latch powered up set.

## Use

The project needs ngspice, Yosys (with read_slang), Python 3 with pytest, the sky130A kit under
`PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a
run that ends in `SIGNOFF PASS` is signed off. While any row or part is open, `signoff run` ends in
`SIGNOFF OPEN` and the open items stand in [signoff/pending](signoff/pending).

Run the whole circuit at typical and print its figures:

    make sim

Run the tests (the sequencer netlist is built from source, the measurement code is tested, the
whole sign-off runs, and the pending list is printed):

    make check

## Benches

Each bench's time in the same CI run: the number of runs, the sum of their wall times while up to
eight ran side by side, and the longest single run. The whole sign-off took 29 minutes.

| Bench | Runs | Sum of runs (s) | Longest run (s) |
|---|---|---|---|
| delay | 12 | 1091 | 152 |
| slew | 33 | 1861 | 104 |
| slew2 | 3 | 256 | 95 |
| pulse | 6 | 102 | 23 |
| energy | 1 | 173 | 173 |
| static | 2 | 53 | 28 |
| startup_ns | 33 | 2949 | 133 |
| startup_us | 33 | 3522 | 121 |
| function | 3 | 1458 | 533 |
| wilson | 3 | 3 | 1 |
| early_ns | 3 | 525 | 179 |
| early_us | 3 | 1089 | 381 |
