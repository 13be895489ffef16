Long records of the delay model
===============================

Two records are too long for the transistors and are run on the delay model (model/hsls_model.py,
described in the datasheet under Delay model). Both were run on 2026-12-24 from 00:14 to 00:23 UTC
on commit 06d0a65, whose circuits and benches are those of the clean-clone CI run of 10ab640, by

::

    make records

which runs ``make model`` (the model bench at tt, ss_cold and ff_hot through ``signoff sim``, into
build/records/model), then model/records.py for each record. The model's parameters are those
that the bench fitted in that run at each corner. In the same run the model agreed with the whole
circuit within 3.10% at tt, 2.24% at ss_cold and 2.58% at ff_hot, at VSSH 0, 2.5 and 5 V in one
whole-circuit run that steps VSSH through the three levels.
doc/model_records.png is drawn from the two records by scripts/record_plots.py.

Since then the pulse generator has gained the deglitch mode's input selection, which adds about
0.05 to 0.09 ns to each edge at ss_cold, 125 C with DGL low, and the buffer a tie on its level path.
The records have not been run again on those circuits.

.. image:: model_records.png

Duty-cycle distortion
---------------------

IN is a PWM signal on a 100 kHz carrier, at every duty from 1 to 99% in steps of 1%. The switch
node follows OUT as it would under the high-side switch that hsls drives: each rising edge of IN
is taken with VSSH at 0 V and each falling edge with VSSH at 5 V. The output's high time is the
input's high time less the rising delay plus the falling delay. Each corner runs at -40 C, at its
own temperature and at 125 C, at its own VDDL and VH.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Fall less rise delay (ns)
     - DCD (% of the period)
   * - tt
     - -40
     - -0.314
     - -0.0031
   * - tt
     - 27
     - -0.296
     - -0.0030
   * - tt
     - 125
     - -0.270
     - -0.0027
   * - ss_cold
     - -40
     - -0.727
     - -0.0073
   * - ss_cold
     - 125
     - -0.550
     - -0.0055
   * - ff_hot
     - -40
     - -0.160
     - -0.0016
   * - ff_hot
     - 125
     - -0.150
     - -0.0015

The rising delay at VSSH 0 V is longer than the falling delay at VSSH 5 V at every corner, so OUT
is high for shorter than IN by the amounts in the table, 0.15 to 0.73 ns. The distortion is the same
at every duty to within 2e-14%, because the model's delays do not depend on the time since the last
edge. At 1% and 99% the shorter phase lasts 100 ns. The model takes 20 ns as the least time
between edges, for a 5 ns pulse, its 1.5 ns replica and the recovery of node D (the delay bench
runs edges 25 ns apart on the transistors), so no point of the record fell outside the model's
range and the record has no failure. The model leaves out a refresh strobe that coincides with an
IN edge (the function bench's race case runs that on the transistors) and an edge that arrives
while VSSH is still slewing (the slew benches).

Delay spread over mismatch
--------------------------

The stage decks of the model (``signoff sim benches/records.toml model_stages --corner tt
--samples 30``, seeds 1 to 30, in the same run) give each stage's delay in 30 mismatch samples at
tt. Their relative deviations give each stage's spread and the correlations between the stages.
The record draws 100000 sets of deviations from a normal distribution with that covariance (seed
1) and applies them to the model's own stage delays at tt, VSSH 0 V.

.. list-table::
   :header-rows: 1

   * - Stage
     - Sigma, rising edge (%)
     - Sigma, falling edge (%)
   * - Pulse generator
     - 0.85
     - 1.56
   * - Sink, gate to node D
     - 0.77
     - 0.49
   * - Latch flip, node D to the latch node
     - 3.82
     - 2.53
   * - Buffer
     - 0.65
     - 0.64

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal (ns)
     - Mean (ns)
     - Sigma (ps)
     - Worst of 100000 (ns)
     - Over the limit
   * - Rising delay
     - 2.506
     - 2.506
     - 36.2
     - 2.666
     - 0 (6 ns)
   * - Falling delay
     - 2.568
     - 2.568
     - 25.9
     - 2.677
     - 0 (6 ns)
   * - Skew
     - 0.062
     - 0.065
     - 38.2
     - 0.232
     - 0 (1.5 ns)

With the edge-triggered front end both edges take the latch node that is pulled up, and the rising
edge now spreads more than the falling one, mostly in its latch flip stage. No draw came near a
limit, and the record has no failure. With 30 samples each stage's sigma is known to within about
13% (one sigma of the estimate).
