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

RESULTS_TABLE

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

BENCH_TIMES
