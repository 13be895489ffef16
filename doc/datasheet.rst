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
pulse does the same the other way round. Both output edges take the same path, which keeps the
skew small. Each output group drives its node through a PMOS cascode whose gate sits on VM, a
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

Performance
-----------

The figures below are from the CI run of commit 67d278b on 2026-12-23, at the corners tt (1.80 V,
27 C, VH 5.0 V), ss_cold (1.62 V, -40 C, VH 4.5 V) and ff_hot (1.98 V, 125 C, VH 5.5 V). The delay
rows run at -40 C and 125 C in place of each corner's own temperature, and at VSSH of 0 and 5 V.
The core (the sinks, the VB divider, hsls_vmid, the mirror and the latch) is simulated from its
extracted layout, and the pulse generator, the buffer and the sequencer from their schematics. The
pulse current and the phase margin come from block benches on the schematics of the sinks and the
mirror, with the extracted wire loads, and the core delay from the extracted core alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Limit
     - Unit
   * - Delay IN to OUT, rising, 1 pF
     - 1.08
     - 2.61
     - 6
     - ns
   * - Delay IN to OUT, falling, 1 pF
     - 1.66
     - 3.66
     - 6
     - ns
   * - Skew, fall less rise delay
     - 0.57
     - 1.05
     - 1.5
     - ns
   * - Core delay, pulse gate to latch node
     - 0.44
     - 1.11
     - 1.8
     - ns
   * - Settled pulse current over ten times IREF
     - 0.965
     - 1.090
     - 0.7 to 1.3
     - 
   * - Energy from VH less load charge, tt, VSSH 0 V
     - 
     - 39.0
     - 60
     - uW/MHz
   * - Static VH current, ff_hot, refresh paused
     - 0.19
     - 0.24
     - 1
     - uA
   * - Wilson loop phase margin
     - 84.3
     - 85.4
     - at least 45
     - deg
   * - Latch upsets, VSSH at 1 V/ns and 2 V/ns, 30 seeds at 1 V/ns
     - 
     - 0
     - 0
     - 
   * - Least latch margin while held, 1 V/ns, VH 4.5 to 5.5 V
     - 4.45
     - 5.39
     - 
     - V
   * - Start-up errors, VH ramps of 10 ns and 10 us, 30 seeds
     - 
     - 0
     - 0
     - 

The latch margin is the least difference between the latch node held high and the one held low
while VSSH ramps, over the 30 seeds at tt and the three corners.

Device stress
-------------

The stress bench ramps VSSH between 0 and 5 V at 2 V/ns with IN held high and low, with edges
just before and inside the ramps and the first edge after each falling ramp, and reads the
voltage between every pair of terminals of every device of the IP. The ratings are those of the
SkyWater SKY130 PDK documentation, Device Details, for the 5.0V/10.5V FETs, the 1.8V FETs and the
MiM capacitor, with the thin-oxide devices held to 50 mV above VDDL. Figures are from the CI run of
commit 67d278b.

.. list-table::
   :header-rows: 1

   * - Pair
     - Rating
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - g5v0d10v5 gate to source, drain or body
     - 5.5
     - 5.218
     - 4.941
     - 5.556
     - V
   * - drain-extended NMOS drain to source
     - 10.5
     - 6.499
     - 6.148
     - 6.725
     - V
   * - g5v0d10v5 PMOS drain to source
     - 5.5
     - 5.023
     - 4.525
     - 5.528
     - V
   * - 1.8 V FET pairs above VDDL
     - 50
     - 120.8
     - 152.7
     - 104.7
     - mV
   * - MiM capacitor
     - 5.0
     - 3.744
     - 3.113
     - 4.215
     - V

At VH of 5.5 V above VSSH, the top of its range, every device across the whole floating supply
sits at its 5.5 V rating at rest, so any overshoot exceeds it. At ff_hot the latch node held high
rises 56 mV above VH at the end of a falling ramp, and the buffer's nodes overshoot their rails by
about 6 to 37 mV at their edges. The thin-oxide figure is the gate-drain overshoot of
ordinary static gates of the pulse generator at their edge rates. These three rows stay open.
The design notes give the attempts made on each.

On a falling ramp the mirror's gate nodes rise above VH and the drain junctions of the diode PMOS
conduct. That current is the emitter current of the deep n-well's parasitic PNP, and it peaks at
29 to 32 uA on the pulse bench's 1 V/ns excursion at every crossing below.

Layout
------

hsls_core (the sinks, the VB divider, hsls_vmid, the mirror and the latch) is drawn by
layout/hsls_core.tcl from the kit's device generators (``make layout``), and measures 156 by
162 um.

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
between each pair of the latch node and pull-down gate risers. The plot is made by
scripts/layout_png.py (``make layout_png``).

In signoff/hsls_core.toml the core has zero DRC errors and an LVS match, and the core bench,
which drives the pulse gates through a 500 ohm source and loads the latch nodes with the buffer's
first stage and its dummy, gives a delay of 0.44 to 1.11 ns from gate to latch node against a
delay budget of 1.8 ns for the core (the same CI run). The whole-circuit benches in signoff/hsls.toml
simulate the extracted core with the schematic netlists of the pulse generator, the buffer and the
sequencer.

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
- The latch is driven push-pull, so both edges take the same path and the skew stays under
  1.5 ns.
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
