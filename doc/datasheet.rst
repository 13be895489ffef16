hsls datasheet
==============

hsls is a floating high-side level shifter for the SKY130 gate-driver macros of a motor-control
chip. It carries a 1.8 V command referred to ground into a 5 V domain that rides on a switch node
between 0 and 5 V, and drives a 1 pF pre-driver load in that domain.

An edge of IN becomes a current pulse of about 5 ns in a ground-referred sink. A floating PMOS
mirror carries the pulse into the floating domain, where it sets or resets a symmetric
cross-coupled latch, and a tapered buffer drives OUT. Each sink is an improved Wilson current
mirror, which regulates the pulse to ten times IREF and holds itself clamped between pulses. A
replica sink, fired for about 1.5 ns after every pulse, gates two unity-gain clamps that supply
the common-mode current of the mirror nodes while the switch node slews. A small sequencer resets
the latch on enable and re-sends the state of IN every 64 clocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDL
     - supply
     - 1.62 to 1.98 V
     - low-side supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VSSH
     - supply
     - 0 to 5 V
     - switch node, floating ground
   * - VH
     - supply
     - VSSH + 4.5 to 5.5 V
     - floating supply, at most 10.5 V to VSS
   * - IN
     - input
     - VDDL
     - command, OUT follows it
   * - DGL
     - input
     - VDDL
     - deglitch mode, static; high filters short pulses off IN
   * - EN
     - input
     - VDDL
     - sequencer enable, low holds the sequencer in reset
   * - CLK
     - input
     - VDDL
     - sequencer clock, 10 MHz nominal, 1 to 100 MHz
   * - IREF
     - input
     - VDDL
     - reference current of 10 uA, drawn out of the pin
   * - OUT
     - output
     - VSSH to VH
     - to the pre-driver, 1 pF to VSSH

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDL
     - 1.62
     - 1.80
     - 1.98
     - V
   * - VH - VSSH
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VSSH to VSS
     - 0
     -
     - 5
     - V
   * - VSSH slew rate
     -
     -
     - 1
     - V/ns
   * - IREF
     -
     - 10
     -
     - uA
   * - CLK frequency
     - 1
     - 10
     - 100
     - MHz
   * - Load on OUT
     -
     - 1
     -
     - pF
   * - Junction temperature
     - -40
     -
     - 125
     - C

The upper end of VDDL, 1.98 V, lies above the 1.95 V to which the kit states the operating range of
its 1.8 V devices (SkyWater SKY130 PDK documentation, Device Details). The pulse generator, the
sinks and the sequencer run on VDDL, and the fast corners of the sign-off run them at 1.98 V.

Operation
---------

A rising edge of IN fires the set sink and a falling edge the reset sink. Each pulse gate is
bootstrapped from a MIM capacitor precharged to VDDL, to between 2.4 V and 3.5 V, because the
drain-extended pulse transistor sits on the Wilson stack with its body on the substrate. An NMOS
cascode on VB, half of VH, shares the drain voltage with the pulse transistor, so neither
conducts above about 5.3 V when VSSH is at 5 V.

Each latch node is driven push-pull: a set pulse pulls Q up through the mirror output of ratio 6
and pulls QB down through an NMOS mirror on VSSH fed by the mirror's second output, and a reset
pulse does the same the other way round. The pull-up is the faster of the two, so the node pulled
up crosses half of VH about 0.9 ns before the other one falls at ss_cold, and both nodes are high
together for a short time at every flip. The buffer therefore takes each output edge from the
node that is pulled up. Its front end senses Q and QB with equal inverters, fires a short pulse on
the front node when either one rises (Q rising drives OUT high, QB rising drives it low), and holds
the front node with a keeper between edges. Each sense inverter trips at about 0.68 of VH while the
other latch node is still high, and at about 0.46 of VH once that node has fallen. A runt from set
and reset pulses that overlap after a short IN pulse stops near 0.6 of VH beside the other node and
fires no detector, while a flip that the next edge cuts short still reaches OUT. A level path that
conducts only while Q and QB disagree sets OUT when a reset or refresh finds the latch already in
its state, and rests while both nodes are high. Each output group drives its node through a PMOS cascode whose gate sits on VM, a
capacitive mid-rail about a third of the way from VSSH to VH, so that the outputs stay within
their rating when a falling ramp of VSSH leaves the mirror's gate nodes above VH. Weak PMOS gated
by VM return those nodes to VH after the ramp.

When EN rises, the sequencer synchronises it in two clocks, raises INIT, and one clock later
sends a refresh strobe that fires a reset pulse whatever IN is. INIT and the strobe fall on the
same clock edge, and two clocks later a second strobe re-sends IN. From then on a strobe re-sends IN every
64 clocks. A refresh reads IN live, so it never overrides a newer edge. A replica pulse in
progress is cut short by any new set or reset pulse.

Power-up and enable rules
-------------------------

The reset pulse that follows EN is lost if VH is not yet valid, and the symmetric latch may then
power up set. The following rules hold for every use of hsls:

- EN must rise after VH has reached 4.5 V above VSSH.
- After EN rises, EN must stay high and CLK must run for at least seven clock cycles, until the
  second strobe. With IN high at enable, OUT is low between the reset strobe and the second
  strobe (three clocks), and stopping CLK or dropping EN inside that window leaves OUT low until
  IN next changes or a later refresh arrives.
- Stopping CLK after the second strobe only pauses refresh.

If EN is already high when VH comes up, OUT follows IN from the first refresh after VH is valid,
at most 64 clocks later. The benches early_ns and early_us print what OUT does in that order and
with CLK stopped.

Input deglitch mode
-------------------

With DGL high, the pulse generator takes IN through a filter that drops pulses shorter than its
width, so noise on a long IN route never reaches OUT. Two ramps set the width, one that runs while
IN is high and one while IN is low. Each charges a small MIM plate from a copy of IREF, so the width
tracks the reference, and the opposite level empties it within about 50 ps, so a train of short
glitches cannot add up. A ramp that reaches its sense trip sets or clears a latch whose output
replaces IN for every use in the pulse generator: the set and reset requests, the pulse delays and
the refresh strobes. A rejected pulse therefore never reaches the latch or a refresh.

Every edge of OUT then comes later by the filter's width (about 1.5 to 2 ns), and a pulse that
passes keeps its width within 0.5 ns. With DGL low the filter draws no current and IN reaches the
pulse generator through a pass gate, which adds about 0.09 ns to the rising delay and 0.05 ns to
the falling one at ss_cold, 125 C. DGL is a static mode pin: switching it while IN is high can
drop the selected input until the filter has caught up, so it must be set before EN rises. The
mode's rows run on the pulse generator's schematic, as the block is not drawn yet.

.. image:: deglitch_width.png

The curve is made by ``make deglitch_width`` (scripts/deglitch_width.py) from the deglitch bench at
tt, 27 C, and ss_cold, -40 C, with DGL low and high, VSSH at 0 V.

Performance
-----------

The figures below are from the clean-clone CI run of commit e3f7bea on 2026-12-24, at the corners tt (1.80 V, 27 C, VH 5.0 V), ss_cold (1.62 V,
-40 C, VH 4.5 V) and ff_hot (1.98 V, 125 C, VH 5.5 V). The delay, core, buffer, short-pulse and
deglitch rows run at -40 C and 125 C in place of each corner's own temperature, and at VSSH of 0
and 5 V. DGL is low except in the rows that say DGL high. The
last column says what each figure was simulated on. "Extracted core" means hsls_core (the sinks,
the VB divider, hsls_vmid, the mirror, the latch and the buffer) from its extracted layout, with
the pulse generator and the sequencer from their schematics. The pulse current and the phase margin
come from block benches on the schematics of the sinks and the mirror, and the core and buffer
delays from the extracted core alone. The model's figures are described under Delay model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Limit
     - Unit
     - From
   * - Delay IN to OUT, rising, 1 pF
     - 1.639
     - 3.504
     - 6
     - ns
     - extracted core
   * - Delay IN to OUT, falling, 1 pF
     - 1.674
     - 3.535
     - 6
     - ns
     - extracted core
   * - Skew, rise less fall delay
     - 0.02047
     - 0.07788
     - 1.5
     - ns
     - extracted core
   * - Core delay, pulse gate to latch node
     - 0.4518
     - 1.602
     - 1.8
     - ns
     - extracted core alone
   * - Buffer delay, latch node to OUT
     - 0.8259
     - 1.49
     - 1.5
     - ns
     - extracted core alone
   * - OUT pulse width error, IN pulses of 1.5 ns and longer
     - 0.1641
     - 0.3178
     - 0.5
     - ns
     - extracted core
   * - Settled pulse current over ten times IREF
     - 0.9542
     - 1.075
     - 0.7 to 1.3
     - 
     - schematic
   * - Energy from VH less load charge, tt, VSSH 0 V
     - 
     - 57.10
     - 60
     - uW/MHz
     - extracted core
   * - Static VH current, ff_hot, refresh paused
     - 0.125
     - 0.239
     - 1
     - uA
     - extracted core
   * - Wilson loop phase margin
     - 84.3
     - 85.44
     - at least 45
     - deg
     - schematic
   * - Latch hold, current out of one diode, 125 C
     - 12.5
     - 17.19
     - at least 10
     - uA
     - extracted core
   * - Model delay error against the whole circuit
     - 1.995
     - 2.509
     - 10
     - %
     - model against extracted core
   * - Delay IN to OUT, DGL high, rising, 1 pF
     - 3.149
     - 5.637
     - 6
     - ns
     - extracted core
   * - Delay IN to OUT, DGL high, falling, 1 pF
     - 3.21
     - 5.499
     - 6
     - ns
     - extracted core
   * - Skew, DGL high
     - 0.002986
     - 0.1377
     - 1.5
     - ns
     - extracted core
   * - Widest IN pulse rejected, DGL high, with every narrower one
     - 1.317
     - 1.661
     - at least 1.0
     - ns
     - extracted core
   * - Narrowest IN pulse passed, DGL high, with every wider one
     - 1.565
     - 1.88
     - at most 3.0
     - ns
     - extracted core
   * - OUT pulse width error, DGL high, passed pulses
     - 0.1363
     - 0.4346
     - 0.5
     - ns
     - extracted core
   * - Refreshes left off IN's level by a rejected glitch, DGL high
     -
     - 0
     - 0
     -
     - extracted core
   * - Latch upsets and OUT excursions, VSSH at 1 V/ns and 2 V/ns, 30 seeds at 1 V/ns
     -
     - 0
     - 0
     -
     - extracted core
   * - OUT pulses that the latch did not make, IN pulses of 0.3 to 3 ns
     -
     - 0
     - 0
     -
     - extracted core
   * - Start-up errors, VH ramps of 10 ns and 10 us, 30 seeds
     -
     - 0
     - 0
     -
     - extracted core
   * - Function errors, whole circuit with sequencer
     -
     - 0
     - 0
     -
     - extracted core

The project's goals of 3.0 ns on both edges at ss_cold, 125 C, VSSH 0 V are missed (3.50 ns rising
and 3.53 ns falling), and the skew goal of 0.3 ns is met. The sense trip that keeps a runt at the
latch from reaching OUT costs about 0.25 ns an edge there, and the deglitch mode's input selection
about 0.05 to 0.1 ns. With DGL high the 4 ns stretch rows are missed (5.64 ns rising and 5.50 ns
falling at ss_cold, 125 C), because every edge also waits for the filter's width. The rejected and
passed widths are resolved to the deglitch bench's widths (0.6, 1.0, 1.3, 1.6, 1.9, 2.2, 2.6 and
3.4 ns, high and low), with pulses 20 ns apart;
at 14 ns apart the width error at ss_cold, 125 C rose from 0.40 to 0.48 ns.

Delay curves
------------

The curves are made by ``make curves`` on commit 06d0a65, whose circuits are those of the CI run
of 10ab640: the delay bench at tt, ss_cold and ff_hot, with VSSH from 0 to 5 V and the temperature
at -40, 27 and 125 C (each corner at its own VDDL and VH), and with the load from 0.25 to 4 pF at
each corner's own temperature. The core is simulated from its extracted layout.
scripts/delay_curves.py draws them from the sweeps. They predate the deglitch mode's input
selection, which adds about 0.05 to 0.09 ns with DGL low, and have not been made again.

.. image:: delay_vs_vssh_temp.png

.. image:: delay_vs_load.png

The delay is longest with VSSH at 0 V at every corner and temperature. Below about 1.25 V the
cascode gate VB, half of VSSH + VH, leaves the pulse transistor in triode, and the surge that
discharges node D is weaker. Above that the delay falls only slowly with VSSH (at ss_cold, 125 C
from 3.41 and 3.51 ns at 0 V to 2.92 and 3.02 ns at 5 V). At 4 pF the falling delay at ss_cold,
-40 C, is 3.83 ns. Each picofarad above 1 pF adds 0.14 to 0.19 ns.

Delay model
-----------

model/hsls_model.py gives the delay of each edge as the sum of four stages in series, each a
formula with a few parameters. The set path gives the rising edge and the reset path the falling
edge, each with its own parameters.

::

    t_edge      = t_generator + t_sink + t_flip + t_buffer
    t_generator = a_g VDDL / (VDDL - V_g)^1.3  [+ t_filter with DGL high]
    t_filter    = q_f VDDL / IREF
    V_gate      = b VDDL
    t_sink      = a_s / V_gate^p * (1 + h_s (VH - VH0)) * w_s(VSSH)
    t_flip      = Q_f (VH/VH0) / (6 (I_s + 10 IREF)) * (1 + h_f (VH - VH0)) * w_f(VSSH)
    t_buffer    = (d_b + R_b C_load) (VH/VH0) ((VH0 - V_b) / (VH - V_b))^1.6
    w(VSSH)     = (1 + s exp(-VSSH / V_w)) / (1 + s)

Every stage also carries a factor (1 + c (T - T0)). The generator stage runs from IN to half of
the boosted gate's level, the sink from there until node D has fallen 1 V below VH, the flip
until the latch node crosses half of VH, and the buffer until OUT does. 6 and 10 are the mirror's
output ratio and the Wilson sink's ratio, and I_s is the part of the surge that still flows when
the latch flips. With DGL high the generator stage also waits for the deglitch filter, whose plate
a copy of IREF charges to a trip that is a fraction of VDDL; q_f and its temperature factor come
from the pulse generator with DGL high less the same with DGL low, at the corner's three
temperatures.

The parameters are fitted in every CI run, at each corner, by the model bench
(benches/model_bench.py), and are never stored. Its stage decks simulate the pulse generator, the
core (from its extracted layout) and the buffer, each loaded by its next stage, at the corner and
at points that move one condition at a time: VDDL to 1.62, 1.80 and 1.98 V, VH to 4.5, 5.0 and
5.5 V, VSSH to 1.25 and 5 V, IREF to 8 and 12 uA, the load to 0.5 and 2 pF, and the temperature
to -40, 27 and 125 C. The core deck's gates are driven with the level and rise time that the
pulse generator gave at the same point, and the buffer's input with the latch node's own slope.
The pulse generator deck also runs with DGL high at the corner's three temperatures. The bench
simulates the whole circuit at the corner twice, with DGL low and high, each in one run beside the
stage decks in which VSSH steps from 0 to 2.5 to 5 V with a fall and a rise measured at each level,
and compares the model with both. The stages below are the model's at each corner's own
temperature, VSSH 0 V and 1 pF, from the clean-clone CI run of commit e3f7bea on 2026-12-24. The
model agreed with the whole circuit within 2.51% at tt, 2.48% at ss_cold and 1.99% at ff_hot over
both modes and the three levels of VSSH.

.. list-table::
   :header-rows: 1

   * - Stage (ns)
     - tt, rise
     - tt, fall
     - ss_cold, rise
     - ss_cold, fall
     - ff_hot, rise
     - ff_hot, fall
   * - Pulse generator, IN to the boosted gate
     - 0.537
     - 0.564
     - 0.792
     - 0.800
     - 0.445
     - 0.467
   * - Sink, gate to node D
     - 0.181
     - 0.181
     - 0.295
     - 0.295
     - 0.142
     - 0.142
   * - Latch flip, node D to the latch node
     - 0.762
     - 0.765
     - 1.231
     - 1.235
     - 0.594
     - 0.596
   * - Buffer, latch node to OUT
     - 1.101
     - 1.086
     - 1.098
     - 1.076
     - 1.117
     - 1.113
   * - Edge delay
     - 2.581
     - 2.597
     - 3.415
     - 3.407
     - 2.298
     - 2.318
   * - Deglitch filter, DGL high only
     - 1.739
     - 1.620
     - 2.003
     - 1.874
     - 1.751
     - 1.627

.. list-table::
   :header-rows: 1

   * - Corner
     - VSSH (V)
     - Rise, model (ns)
     - Rise, transistors (ns)
     - Fall, model (ns)
     - Fall, transistors (ns)
     - Worst error (%)
   * - tt
     - 0
     - 2.581
     - 2.566
     - 2.597
     - 2.594
     - 0.61
   * - tt
     - 2.5
     - 2.265
     - 2.251
     - 2.279
     - 2.263
     - 0.73
   * - tt
     - 5
     - 2.224
     - 2.169
     - 2.238
     - 2.188
     - 2.51
   * - ss_cold
     - 0
     - 3.415
     - 3.388
     - 3.407
     - 3.411
     - 0.81
   * - ss_cold
     - 2.5
     - 2.648
     - 2.715
     - 2.641
     - 2.703
     - 2.48
   * - ss_cold
     - 5
     - 2.607
     - 2.602
     - 2.600
     - 2.604
     - 0.19
   * - ff_hot
     - 0
     - 2.298
     - 2.294
     - 2.318
     - 2.325
     - 0.33
   * - ff_hot
     - 2.5
     - 2.133
     - 2.120
     - 2.153
     - 2.141
     - 0.65
   * - ff_hot
     - 5
     - 2.089
     - 2.048
     - 2.108
     - 2.074
     - 1.99

The jitter of each edge is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the estimate takes three switching nodes, finds each node's noise from
.noise at an operating point where the node switches (the pulse generator's input inverter with
IN held at half of VDDL, node D with the gate held at its boosted level and the pulse settled,
and the buffer's first stage with its input held at half of VH), integrates it from 100 kHz to
10 GHz, divides it by the node's slope at its crossing in the stage decks, and adds the three in
quadrature. It gives 0.26 to 0.35 ps RMS over the three corners, far below any figure that the
specification bounds.

The model runs two records too long for the transistors, both recorded with their command, date and
commit in Long records of the delay model. Over 1 to 99% PWM on a 100 kHz carrier, with VSSH at 0 V
for the rising edge and 5 V for the falling one, OUT is high 0.15 to 0.73 ns shorter than IN at
every duty, 0.0015 to 0.0073% of the period. Over 100000 mismatch draws at tt, whose stage spreads
come from 30 seeded samples of the stage decks, the rising delay has a sigma of 36 ps and the
falling delay 26 ps, and the worst draw is 2.68 ns, against 6 ns.

.. image:: model_records.png

Sequencer
---------

The sequencer (rtl/hsls_seq.sv) is synthesised with Yosys to the kit's sky130_fd_sc_hd cells, and
the whole-circuit benches simulate that netlist with the cells' SPICE. Its testbench
(benches/seq_tb.sv, run in Icarus) checks RFS and INIT every quarter clock against a reference
model written in the bench, through enable, INIT with the first strobe, the second strobe, refresh
every 64 clocks over several periods, EN falling mid-count, EN toggled inside the start-up window
and a stopped clock. The reset test (benches/seq_reset.sv) holds EN low from power-up with every
register unknown and counts any unknown output, on the RTL and on the flow's synthesised netlist
with the kit's cell models. The kit's stock OpenROAD flow (scripts/seq_flow.sh, configuration in
flow/hsls_seq) places and routes it at 100 MHz, the highest clock of the operating conditions,
with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, a hold
margin of 0.1 ns and a derate of 5% on every cell and net delay. OpenSTA then times the routed
design one corner at a time with the same derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Unit
   * - Testbench failures (17940 checks, 193 strobes)
     - 0
     - 0
     -
   * - Unknown outputs after reset (92984 samples, RTL and netlist)
     - 0
     - 0
     -
   * - Routing violations
     - 0
     - 0
     -
   * - Setup slack, slow corner
     - 4.35
     - at least 0
     - ns
   * - Hold slack, slow corner
     - 0.627
     - at least 0
     - ns
   * - Setup slack, fast corner
     - 4.72
     - at least 0
     - ns
   * - Hold slack, fast corner
     - 0.156
     - at least 0
     - ns

The figures are from the same CI run of commit 6d706fa. The flow took 62 s on one core.

Device stress
-------------

The stress bench ramps VSSH between 0 and 5 V at 2 V/ns with IN held high and low, with edges
just before and inside the ramps and the first edge after each falling ramp, and reads the
voltage between every pair of terminals of every device of the IP. The ratings are those of the
SkyWater SKY130 PDK documentation, Device Details, for the 5.0V/10.5V FETs, the 1.8V FETs and the
MiM capacitor, with the thin-oxide devices held to 50 mV above VDDL. The rows run at ss_cold and
ff_hot, each at -40 C and 125 C, because the thick-oxide figures peak at ff with VH at 5.5 V and
the thin-oxide figure at ss_cold with VDDL at 1.62 V. Figures are from the clean-clone CI run of commit e3f7bea on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Pair
     - Rating
     - ss_cold, -40 C
     - ss_cold, 125 C
     - ff_hot, -40 C
     - ff_hot, 125 C
     - Unit
   * - g5v0d10v5 gate to source, drain or body
     - 5.5
     - 4.941
     - 4.951
     - 5.662
     - 5.647
     - V
   * - drain-extended NMOS drain to source
     - 10.5
     - 6.145
     - 5.988
     - 6.813
     - 6.710
     - V
   * - g5v0d10v5 PMOS drain to source
     - 5.5
     - 4.650
     - 4.614
     - 5.662
     - 5.595
     - V
   * - 1.8 V FET pairs above VDDL
     - 50
     - 159.5
     - 108.9
     - 141.0
     - 113.0
     - mV
   * - MiM capacitor
     - 5.0
     - 3.116
     - 3.106
     - 3.713
     - 3.770
     - V

The top of VH's range, 5.5 V above VSSH, equals the 5.5 V rating of the g5v0d10v5 devices. Every
device across the whole floating supply then sits at its rating at rest, and any overshoot exceeds
it, so the gate and PMOS drain rows cannot be met by a latch and buffer that swing the whole
floating supply. At ff, -40 C both figures come from the reset window's last node, which the
reset detector's gate kicks 0.16 V below VSSH on the first edge after the bench's operating point,
where the latch starts with Q and QB both at 2.06 V. At 125 C both come from the window chains at
the edges inside the ramps, whose middle nodes pass their rails by about 0.09 V. The inner nodes of
the detector stacks pass their rails by 0.1 to 0.2 V; the level path's inner node is held at VH
whenever its upper device is off (design notes, Floating level path node). The thin-oxide figure is the
gate-drain overshoot of ordinary static gates of the pulse generator at their edge rates. These
three rows stay open, marked out of reach with the records of their attempts, and the design
notes give the attempts made on each.

On a falling ramp the mirror's gate nodes rise above VH and the drain junctions of the diode PMOS
conduct. That current is the emitter current of the deep n-well's parasitic PNP, and it peaks at
29 to 32 uA on the pulse bench's 1 V/ns excursion at every crossing below.

Layout
------

hsls_core (the sinks, the VB divider, hsls_vmid, the mirror, the latch and the buffer) is drawn
by layout/hsls_core.tcl from the kit's device generators (``make layout``), and measures 156 by
180 um (28091 um2). The buffer sits in the floating deep n-well, its NMOS in the latch p-well and
its PMOS above the rings, with OUT on metal 4 at the right edge of the well, and the replica sink
sits on the axis.

.. image:: hsls_core_layout.png
   :width: 480

The set and reset sinks sit at the bottom as mirror images about the vertical axis, with the
replica sink between them, and the VB divider below. Each sink's Q3, Q4 and clamp copy of Q4 sit
in isolated p-wells inside a deep n-well of their own at VDDL. The floating domain above them is
one deep n-well at VH that holds the mirror, hsls_vmid and the latch. Its two halves are mirror
images about the same axis, with the replica diode and its return on the axis, and D, DX, the
latch nodes and SN, RN run on routes of equal length. The latch p-well on VSSH is ringed by an n+
ring at VH and a p+ ring at VSSH, which keep every p+ region on D or DX away from it, and a p+ ring
at VSS surrounds the floating domain and, separately, the sinks and divider. A VSSH shield runs
between each pair of the latch node and pull-down gate risers. In the buffer, the front node
crosses the axis on the tracks next to the VSSH ring and the VH track, each sense inverter's hold
stack abuts its pull-up, and the QB side's nmos row starts after a gap under that stack, so that
the window chains' nmos and pmos stay aligned. The plot is made by scripts/layout_png.py
(``make layout_png``).

In signoff/hsls_core.toml the core has zero DRC errors and an LVS match. The core bench drives
the pulse gates through a 500 ohm source and loads OUT with 1 pF. It gives 0.45 to 1.60 ns from gate
to latch node against a budget of 1.8 ns, and 0.83 to 1.49 ns from the latch node that is pulled up
to OUT against a budget of 1.5 ns, each at -40 C and 125 C and at VSSH 0 and 5 V (the clean-clone CI run of commit e3f7bea on 2026-12-24). The
whole-circuit benches in signoff/hsls.toml simulate the extracted core with the schematic netlists
of the pulse generator and the sequencer.

Crossings
---------

Each block's shortest bench was run once outside CI, by the commands that ``make crossings`` runs,
on commit 336e243, at the
crossings of the ranges. The delay bench runs at -40 C and 125 C whatever the corner's own
temperature, so its ss_hot and ff_cold runs repeat ss_cold and ff_hot. Every block worked at every
crossing, and every row met its limit except the open stress rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse current over ten times IREF
     - Wilson phase margin (deg)
     - Delay rise, fall, skew (ns), missed edges
     - Stress: gate, PMOS drain (V), thin oxide over VDDL (mV)
   * - ss_hot: ss, 1.62 V, 125 C, RC high, VH 4.5 V
     - 0.951 to 1.022
     - 84.1
     - 2.61, 3.66, 1.05, 0
     - 4.95, 4.52, 109
   * - ff_cold: ff, 1.98 V, -40 C, RC low, VH 5.5 V
     - 1.084 to 1.093
     - 85.6
     - 1.58, 2.39, 0.81, 0
     - 5.55, 5.53, 123
   * - ff_hot_low: ff, 1.62 V, 125 C, RC low, VH 4.5 V
     - 1.024 to 1.089
     - 85.3
     - 2.01, 2.89, 0.88, 0
     - not run
   * - tt_rc_high: tt, 1.80 V, 27 C, RC high, VH 5.0 V
     - 1.020 to 1.040
     - 84.8
     - 1.98, 2.92, 0.94, 0
     - not run
   * - tt_rc_low: tt, 1.80 V, 27 C, RC low, VH 5.0 V
     - 1.028 to 1.074
     - 84.8
     - 2.00, 2.84, 0.84, 0
     - not run

The pulse, Wilson and delay figures were printed by ``signoff sim benches/crossings.toml pulse
wilson --corner ss_hot,ff_cold,ff_hot_low,tt_rc_high,tt_rc_low --samples 0`` and the same command
for delay, and the stress figures by the same command for stress at ss_hot and ff_cold.

With the edge-triggered buffer and the mirror without its compensation capacitors, the slew
benches were run once more outside CI on the extracted core, on commit c0a1e25 with an unfinished
state of the pulse generator's later changes in the work tree: slew and slew2 at tt, ss_cold and ff_hot, slew at ss_hot
(``signoff sim benches/crossings.toml slew --corner ss_hot --samples 0``), and slew at tt with
the ramps at 5 and 10 V/ns and the IN edges 0.3 ns before the ramps and 0.2 ns inside them
(``--at rate=5,10 --at inside=-0.3n,0.2n``). Every run counted 0 upsets and 0 excursions of OUT
in a held interval, and OUT followed every edge inside a ramp. The peak drive of the diode that
threatens the held state was 0.60 V at ss_hot, 0.60 to 0.74 V at 1 V/ns, 0.70 to 0.81 V at
2 V/ns and 0.98 and 1.12 V at 5 and 10 V/ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Upsets and OUT excursions
     - Edges in ramps missed
     - Diode drive (V)
   * - slew, tt, ss_cold, ff_hot
     - 0
     - 0 of 4
     - 0.714, 0.736, 0.603
   * - slew2, tt, ss_cold, ff_hot
     - 0
     - 0 of 4
     - 0.803, 0.810, 0.697
   * - slew, ss_hot (ss, 1.62 V, 125 C, RC high, VH 4.5 V)
     - 0
     - 0 of 4
     - 0.598
   * - slew, tt, 5 and 10 V/ns, edges 0.3 ns before the ramps
     - 0
     - none inside
     - 0.981, 1.116
   * - slew, tt, 5 and 10 V/ns, edges 0.2 ns inside the ramps
     - 0
     - 0 of 4
     - 0.981, 1.116

On commit 06d0a65, whose circuits and benches are those of the CI run of 10ab640, ``make slew50``
ran the slew bench with the VSSH ramps at 50 V/ns (``--at rate=50``) once at tt, ss_cold and
ff_hot and in 30 mismatch seeds at tt. Each IN edge leads the middle of its ramp by 1 ns, so its
SETG or RSTG pulse is on at the core while VSSH moves. Every corner counted 0 upsets and 0
excursions of OUT in a held interval, 4 of 4 pulses inside a ramp and 0 edges that OUT failed to
follow, with a peak drive of 1.311, 1.384 and 1.210 V on the diode that threatens the held state.
The nominal run and 28 of the 30 seeds counted the same, with a diode drive of 1.306 to 1.313 V.
Seeds 7 and 19 did not finish: each stalled in ngspice's time step with gear integration, and
they were stopped after 11 and 10 minutes against 30 to 55 s for the others, so they stand
unmeasured. This record predates the deglitch mode and the level path's tie, and has not been run
again.

Changes from the original design
--------------------------------

The topology follows a pulse-triggered SR latch level shifter with an improved Wilson current
mirror and common-mode clamps that was built for 50 to 100 V supplies with DMOS devices in a
0.35 um high-voltage CMOS process (the comparison of pulse-triggered and level-triggered floating
level shifters for 50 to 100 V, Sections II and IV). hsls keeps the technique and changes the
following, for the reasons given:

- The pulse transistors are 10.5 V drain-extended NMOS instead of DMOS, with an NMOS cascode on
  half of VH, because a single device avalanches with 8.5 V on its drain when VSSH is at 5 V.
- The pulse gates are bootstrapped, because at the slow corner and 1.62 V the pulse transistor on
  the Wilson stack would pass about a third of the pulse current.
- The common-mode clamps are gated by a replica branch at unity gain instead of by the other
  side's mirror node, because cross-gated clamps regenerate and steer the whole common-mode
  current into one side.
- The latch is driven push-pull, and the buffer takes each output edge from the latch node that
  the mirror pulls up, so both edges take the fast path and the skew stays well under 1.5 ns.
- A replica pulse follows every pulse, so the clamps restore both mirror nodes after a falling
  ramp of VSSH.
- A sequencer resets the latch on enable and refreshes it every 64 clocks, because the symmetric
  latch has no preferred power-up state.
- Each sink idles with its reference current flowing through a switched copy of the Wilson's
  input side (10 uA from VDDL a sink), which holds the Wilson's gate node at its settled level,
  so a pulse settles within about 1 ns without kicking the reference.
- The mirror's outputs drive the latch through PMOS cascodes on a floating mid-rail, because at
  VH of 5.5 V a falling ramp of VSSH leaves the mirror's gate nodes above VH and an output across
  the whole floating supply would see up to 6.3 V.
