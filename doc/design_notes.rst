Design notes
============

Failures met while building hsls, each with its cause and the fix that the design now carries.
All were seen in schematic simulation at the corners named.

Buffer output stage
-------------------

The first output stage used nfet_g5v0d10v5 with several fingers (w=16 nf=4 and w=18 nf=6), and
ngspice stopped on a negative pclm from the model's parameter check. The model's width binning
goes wrong for fingers wider than about 3 um at these totals. The stage is now built from parallel
instances (two 9 um NMOS of three fingers, three 14 um PMOS of four fingers).

Hold test of the latch
----------------------

The first hold test drove equal currents into both mirror diodes, as a common-mode remainder, and
the latch never moved even at 60 uA a diode. Because the pull-down mirror gain equals the PMOS
output ratio k, the pull-up and pull-down that one side receives cancel as soon as a latch node
leaves its rail. The threat to the held state is the difference between the two D currents, so
hold is judged with current into one diode only.

The latch bench does that. It holds every sink gate low through 500 ohm and draws a current out of
DS with the latch reset, or out of DR with the latch set, for 50 ns. A bisection of nine steps from
200 uA finds the largest current after which the latch keeps its state and OUT stays within 10% of
VH of its rail, and the smallest that flips it, and the worse side is reported. With the first
latch inverters (NMOS w=0.42 l=2, PMOS w=0.42 l=1) it held only 3.1 uA at ss, 125 C against the
10 uA that twice the common-mode remainder at 2 V/ns asks for, and 8.6 uA flipped it at ff, -40 C.
The inverters are now NMOS w=0.84 l=0.5 and PMOS w=0.84 l=0.6. On the extracted core the latch
holds 12.5 uA at ss, 125 C and 17.2 uA at ff, 125 C, and 31.3 uA flips it at ff, -40 C against the
38 uA limit. The stronger latch slows the flip: the core delay at ss, -40 C went from 1.15 to
1.58 ns against its 1.8 ns budget.

Reference kick in the sink
--------------------------

As first built, node A of the Wilson sink idled at VDDL with the reference PMOS in triode. Each
pulse kicked A to 2.2 V, above the 1.95 V that the thin-oxide Q3 and Q4 allow, A took about 2 ns
to come down, and the gate charge of the reference pulled PB down by about 70 mV. The settled
ratio read 1.18 to 1.33. The sink now has a switched idle clamp: a copy of Q4 and Q1 takes the
reference while G is low, so A idles at its settled level and the reference stays in saturation.
The clamp draws the 10 uA reference from VDDL while idle, which the architecture had not planned.

Headroom of node A at ss_cold
-----------------------------

With Q3 and Q4 in the substrate, body effect put A at 1.36 to 1.48 V at ss, -40 C, where the
reference PMOS (w=4 l=2) needs about 0.3 V below VDDL of 1.62 V. Wider Q1 and Q2 and isolated
p-wells for Q3, Q4 and the clamp copy of Q4, each with its body on its own source, bring A to
1.30 V. The layout of the core must draw these p-wells in a deep n-well.

Width of the clamp switch
-------------------------

The switch of the idle clamp sets the idle level of A and so the start of every pulse. At w=2 the
settled ratio reached 1.15 and at w=8 it fell to 0.855. It is w=4 (thick oxide, because its gate
reaches VDDL).

Phase margin read from the closed loop
--------------------------------------

A pole-pair fit to the closed-loop transfer read the Wilson phase margin 12 to 15 degrees low
against a broken-loop run. The cascode path adds about 150 ps of phase, which a real zero in the
fit now absorbs. Near 45 degrees the method still reads 10 to 17 degrees low (found by loading
node M on purpose), so it errs towards a fail.

mult= on a kit instance
-----------------------

In a DC test, mult=10 on a kit transistor instance was ignored without a message. Ratios are built
from repeated unit instances everywhere.

Boost lost on a quick re-fire
-----------------------------

A second pulse from the same bootstrap driver within about 1 ns of the first reached only 1.2 V at
ss_cold. The top plate was dragged down when the bottom plate fell after the output switch had
opened, and the precharge PMOS, with only VDDL of drive, refills it slowly. The bottom plate now
falls before the switch opens, so the gate charge returns to the capacitor. A refresh that re-sends
the same state within about 1 ns of the previous pulse still gets 1.6 to 2.2 V at ss, which is
harmless because the latch already holds that state.

Replica pulse overlapping the real pulse
----------------------------------------

Once the gate fall was slowed by the charge recycling, the replica pulse, still started from the
logic request, overlapped the end of the real pulse. The replica timer and its start are now gated
by the pull-down enables of the real drivers.

Slow cancel of the replica pulse
--------------------------------

A new set or reset request took 0.6 ns to cancel REPG at ss_cold, through six stages. The request
now enters the first stage of the REPG driver as a NOR input and also drives a direct
nfet_g5v0d10v5 pull-down on REPG. The cancel takes 0.08 to 0.18 ns.

Undershoot of the switch gate
-----------------------------

At the end of a pulse the falling top plate coupled through the 10 um output switch into its gate
node, which undershot to -0.43 V and put 2.4 V across thin-oxide devices of the NOR holding it.
The NOR now holds on a copy of the bottom plate delayed by two inverters, and the undershoot is
-0.13 V.

Mirror stress on falling ramps
------------------------------

In the first cut a falling VSSH ramp left D 0.75 V above VH at ff_hot and 1.06 V at ff, -40 C,
held there by the drain junctions of the diode PMOS, and the output PMOS then saw 6.3 V from gate
to drain. Each output group now drives its node through a PMOS cascode whose gate sits on VM, a
third of the way up the floating supply (hsls_vmid), and a w=0.42 l=15 PMOS gated by VM returns
each of D and DX to VH, from 0.75 V to 0.25 V above it in 25 ns. The outputs saw at most 3.9 V on
the schematic, and 4.7 V on the extracted core at ff_hot. VM at half the supply, tried first, left
the outputs in triode at the flip.

The pulse surge pulls D to about VH - 3.1 V at ff, so Q rose at about 30 V/ns. That edge, with SN
rising through the gate-drain capacitance of the pull-down mirror before it conducts, lifted the
held latch node by 85 mV above its rail. An NMOS capacitor of about 100 fF on each latch node
(w=6 l=6) brings it to 15 to 22 mV.

At the end of a pulse the clamps pull D up through the off region of the outputs, and about 7 fC
went into the latch node just pulled up (60 to 105 mV above VH). A 3x3 MIM from the falling ratio-1
node to the ratio-6 node returns that charge (now -1 to +4 mV). The compensation then dragged the
ratio-1 node to 0.4 V when the latch node fell, and on the next falling ramp the ratio-1 output
saw 5.78 V. An equal MIM from that node to VH keeps it above about 1.5 V (4.73 V). Extra capacitors
to the other side cancelled the drag but coupled the ratio-1 rise into the still-high node at the
start of a set (+0.18 V), and 72 to 200 fF on DX slowed the clamps and unbalanced D against DX on
ramps (20 uA into a held diode at 2 V/ns), so neither was kept.

What remained on the schematic at the two ff corners, where VH is 5.5 V above VSSH and so equal
to the rating, was the gate-drain overshoot of every stage that swings the whole floating supply:
5.51 to 5.53 V on the latch and 5.52 to 5.54 V on the buffer, at every switching edge and not only
after a ramp. The buffer alone, driven with ideal 3 ns input edges at ff_hot, overshoots by 20 mV
at its inner stages. A larger taper or slower buffer edges would cost about 2 ns of delay, past
the 4 ns stretch, and were not tried.

Skew after the cascodes
-----------------------

The compensation capacitors and wiring put about 40 fF on each ratio-1 node, which slows the
pull-down path of the latch against the pull-up path. Skew rose from 0.31 ns to 0.77 ns at
ss_cold on the schematic, inside the 1.5 ns limit but over the 0.5 ns budget of the architecture.
Latch capacitors on both NMOS and PMOS brought it only to 0.70 ns.

Drawing the core
----------------

magic::gencell needs a window in batch mode, so the script makes each device with
gencell_makecell and places it with getcell. Loading a device cell to save it wiped the unsaved
top cell, so device views are written with cellname filepath and writeall force. Multi-finger
l=0.15 devices get gate contacts on both sides, so Q3 is drawn as ten single devices.

Painting n-well over a p+ tap turned it into an n+ tap, so wells are painted before taps.
Hierarchical extraction cut the isolated p-wells off from the devices' bodies, so the core is
checked flattened, as the sign-off does. Magic marks every n-well that holds a 5 V device as thick
oxide, which turned the sink's 1.8 V reference PMOS into a 5 V device in the GDS. The idle-clamp
PMOS I2 now has its own n-well.

DRC failures met and mended: m1 stubs of one net from two rows closer than the spacing rule (the
return devices' source and drain strips swapped), mirror PMOS more than 15 um from an n-tap
(LU.3, VH taps at +-12.8 um), p-well holes 1.0 um inside the deep n-well (nwell.5a, 6 and 7,
holes shrunk), divider n-wells under 2.0 um apart (nwell.8, pitch 12.8 um), the n+ ring 0.61 um
from the p+ ring (diff/tap.20, ring moved out), vmid MIMs 1.2 um from a VSSH lane (capm.11) and
wide via3 pads between risers (met3.2).

The wire-load capacitors of the cells fail LVS as elements with no drawn counterpart, so they
left the cells of the core. The pulse and Wilson benches, which instantiate the blocks directly,
carry each net's total from the extraction in their own decks. The extracted loads are well
above the first estimates (sink node m 67 fF against 3 fF, s 35 fF, VB 119 fF, VM 194 fF).

The buffer is drawn in two bands, its NMOS in the latch p-well above the node capacitors and its
PMOS in the n-well at VH above the rings, with the sense inverters of Q and QB as mirror images on
the latch node risers (29.9 and 30.0 fF of wiring on Q and QB). The wells grew to 5084 um2 of
deep n-well and 1229 um2 of p-well, and the benches' well junctions with them. The replica sink
now sits on the axis. A via3 pad 0.6 um tall on a 0.5 um metal3 bar left a notch against the VH
riser (met3.2), and the bar was made 0.6 um tall.

On the extracted core every front-end stage roughly doubled its delay, because the risers that
cross the rings between the two bands (about 17 um each) carry about as much capacitance as the
gates they drive (q_n: 6.7 fF of wiring against 6 fF of gates). The buffer takes 1.0 to 1.1 ns
from the latch node pulled up to OUT rising and 1.2 to 1.26 ns falling, against 0.66 and 0.78 ns
on the schematic. Together with the stronger latch, the whole circuit misses the front end's
3.0 ns goal at ss_cold, 125 C (the figures are in the datasheet). Doubling the front end's devices
would gain about a quarter of each stage's delay, and was not tried.

Stress of the drawn core
------------------------

The first extracted core raised the worst gate voltage of the stress bench at ff_hot from 5.54 V
on the schematic to 5.63 V, on a reset pull-down whose gate RN sat 86 mV below VSSH while Q stood
106 mV above VH at the end of a falling ramp. Two coupling paths of the layout caused it.

The SN and RN risers ran beside the Q and QB risers and beside each other, and the SN and Q tracks
were neighbours along the cascode row (3.5 fF from Q to SN). When a latch node fell or the other
side's pulse ended, the idle pull-down gate was stepped below VSSH, where its diode cannot pull it
back, and it stayed there. A VSSH shield now runs between each pair of the four risers on the
axis, and the SN and RN tracks run between the VM and VH tracks. SN and RN no longer go below VSSH.
A weak NMOS from SN and RN to VSSH with its gate on VM, tried first on the extracted netlist,
only slowed the drift and raised the latch overshoot, so it was not kept.

The mirror lanes and the charge-compensation MIMs lay over the substrate just outside the deep
n-well, which gave each mirror out node 2.7 fF to VSS. On a falling ramp that charge flowed
through the cascodes into the latch node held high. The deep n-well now extends under the lanes,
the MIMs and the tracks below the mirror rows (0.6 fF left on each out node).

With both changes the worst gate voltage is 5.56 V and the worst PMOS drain-source voltage 5.53 V
at ff_hot (the CI run of commit 67d278b). On a falling ramp D and DX still rise 0.78 to 0.82 V
above VH through the junctions, and that step couples through the gate-drain capacitance of the
output PMOS and the cascodes into the latch node held high, 56 mV above VH against the
deliberately weak latch PMOS. In the buffer
the input of the output stage overshoots VH by 37 mV at a set, and the output of the dummy chain's
first stage falls 28 mV below VSSH when it switches inside a rising ramp. Both effects scale with
the edge rate and cannot be brought to zero while VH is 5.5 V above VSSH, which equals the device
rating. The stress_gate and stress_pfet_drain rows stay open with these figures.

Falling edge on the slow path
-----------------------------

The drawn core gave 2.61 ns rising and 3.66 ns falling at ss_cold, 125 C, a skew of 1.05 ns. The
buffer read only Q. OUT rose when the ratio-6 PMOS output pulled Q up, but fell only when the
NMOS mirror pulled Q down, and that mirror is fed from a ratio-1 node that idles wherever the
last event left it and must first rise about 2.2 V. The latch node pulled up crossed half of VH
about 0.9 ns before the one pulled down, and both nodes are high together for 0.6 to 0.9 ns at
every flip, so a level-sensitive second latch cannot take the early edge either.

The buffer now has an edge-triggered front end. Q and QB each drive an equal sense inverter whose
trip point sits near half of VH. Q rising pulls the front node low through a two-NMOS stack, and
QB rising pulls it high through a two-PMOS stack, each for a window of three slow inverters. A
level path of two series PMOS and two series NMOS, gated by the buffered Q and the sensed QB,
conducts only when the two latch nodes agree. It therefore rests during the both-high overlap
and never fights a pulse, and it alone sets the front node after a pulse that finds the latch
already in its state (the reset strobe after power-up). A keeper from the second stage holds the
front node between edges. On the schematic the delay became 2.39 ns rising and 2.55 ns falling at
ss_cold, 125 C, with a skew of 0.15 to 0.21 ns at every corner.

The first level path used w=0.42 l=1 devices against a w=0.42 l=4 keeper. At ss, -40 C the
operating point then put the front node at 1.18 V with the latch reset: the keeper NMOS, at
32 uA, held the node against the series pair, and OUT stayed high through the reset at the start
of the delay bench, a missed edge. Long devices of this kit lose less current with length than
expected (l=4 gives half the current of l=2, not a quarter). The level path is now w=1 and
w=0.42 at l=0.5, four to eight times the keeper's current.

Compensation capacitors on the ratio-1 nodes
---------------------------------------------

The four 3x3 MIMs on the ratio-1 nodes (from each pull node to its out node, and from each pull
node to VH) tripled those nodes' capacitance. In the review of the drawn core, removing them from
the extracted netlist moved the falling delay at ss_cold, 125 C, from 3.62 to 3.24 ns and the worst
gate and PMOS drain-source voltages at ff_hot from 5.556 to 5.542 V and from 5.528 to 5.519 V,
because the cascodes and the deep n-well under the lanes had since taken over their work. They
were removed from the mirror and from the layout.

Front end sized to its loads
----------------------------

The CI run of commit 1215234 read 6.115 V from gate to source and 5.774 V from drain to source at
ff_hot (6.064 V and 5.891 V at ff, -40 C), on the middle and last nodes of the set window chain.
Those nodes were held by w=0.42 l=1 inverters at fan-out 1, so the next stage's gates and the
detector's gate-drain charge kicked them 0.27 to 0.41 V past the rails. The chains are now l=0.5,
the middle stage carries the wider gates of the last one, and the last stage is sized for the
detector's gate. In the core deck, which gives the same figures as the stress bench's worst edge
without its ramps, that alone left the front node as the worst node.

The front node then rose 0.53 V above VH at ff, -40 C. QB falls ahead of Q's sense at ff, qb_n
rose through the 4 um gate of the reset detector next to the front node, and only the keeper held
the node while the level path let go. The reset stack now has its window gate next to the front
node and qb_n on the VH side, which brought the node to 0.13 V above VH. The set stack keeps q_s
next to the front node. Swapping the reset stack back, tried again on a later sizing, gave
5.869 V and no gain in delay. The front node crosses the axis on the tracks next to the VSSH ring
and the VH track, away from q_s and qb_n, and q_n is stretched so that the two sense outputs carry
about the same wiring.

A runt at the latch, from set and reset pulses that overlap after a short IN pulse, fired the set
detector through a sense trip near half of VH and gave an OUT pulse of up to 2 ns that the latch
never made. The sense trip must sit above the point where the latch crosses. A hold PMOS on each
sense output, gated by the buffered sense output, lifted the rising trip to about 0.72 of VH
with a w=3.5 hold. A 1.5 ns low pulse at ss_cold, -40 C then flipped the latch for only 1.2 ns,
QB peaked at 0.73 of VH, and OUT never moved (width error 1.47 ns). A w=2.5 hold, with a trip near
0.63 of VH, passed that case but fired on runts at tt with VSSH 5 V (Q 0.45 V above QB at most).
The hold is therefore enabled only while the other latch node is high: a PMOS gated by the other
sense output sits in series with it, so the trip is about 0.68 of VH while the latch has not moved
and about 0.46 of VH once the other node has fallen. The series node floated 0.27 V above VH in
the state where its own node is high and put 5.772 V across the hold PMOS at ff_hot. A w=0.42 tie
gated by the node's own sense output holds it at VH in that state. The enable is two fingers, so
that the tie abuts its outer strip. The first layout joined only the inner of those two strips to
the hold PMOS, because the generator leaves the outer strips of a two-finger device apart, and LVS
found the two fingers on separate nets; they now join on the track that q_n gave up.

The wider sense and detector devices pushed the right-hand rows of the buffer to the edge of the
latch p-well. The nmos row on the QB side starts after a gap as wide as one device of the hold
stack above it, which keeps the offset between the window chain's nmos and pmos that its tracks
are laid out for. The third output nmos gave way to four fingers a device, 12 um each, and the
output pmos to two six-finger devices. A five-finger pmos at w=5 a finger broke the metal 1
spacing between its gate contacts and the strips.

The buffer delay row now runs at -40 C and 125 C. The sizings tried, with the buffer delay of the
core bench at ss, 125 C, VSSH 0 V and the worst gate and PMOS drain figures of the core deck at
ff, -40 C and 125 C:

.. list-table::
   :header-rows: 1

   * - Sizing
     - Buffer delay, rise / fall (ns)
     - Gate, -40 / 125 C (V)
     - PMOS drain, -40 / 125 C (V)
   * - as built at commit f92a236
     - 1.515 / 1.653
     - 6.065 / 6.108
     - 5.742 / 5.771
   * - windows at l=0.5, single hold w=2, reset stack as before
     - 1.879 / 1.654
     - 6.030 / 5.883
     - 5.633 / 5.621
   * - reset stack with its window gate next to the front node
     - 1.851 / 1.654
     - 5.636 / 5.626
     - 5.636 / 5.626
   * - wider sense, q_s, set stack and stage 2, single hold w=3.5
     - 1.433 / 1.589
     - 5.621 / 5.601
     - 5.586 / 5.592
   * - reset stack at w=5, third output nmos, stage 3 wider
     - 1.454 / 1.417
     - 5.617 / 5.611
     - 5.588 / 5.596
   * - single hold w=2.5 (runts at tt fire a detector)
     - 1.328 / 1.287
     - 5.629 / 5.623
     - 5.647 / 5.587
   * - hold enabled by the other node, no tie
     - 1.491 / 1.468
     - 5.618 / 5.612
     - 5.641 / 5.772
   * - with the tie, output stage in two devices
     - 1.518 / 1.498
     - 5.624 / 5.611
     - 5.581 / 5.590
   * - set stack w=4, q_s w=4.5, stage 2 at 9 and 8 um
     - 1.461 / 1.522
     - 5.675 / 5.661
     - 5.634 / 5.612
   * - stage 3 pmos 22.5 um, output nmos 24 um, set window middle stage wider
     - 1.484 / 1.494
     - 5.645 / 5.638
     - 5.601 / 5.590
   * - reset window's last nmos at 2 um and middle stage wider (built)
     - 1.484 / 1.490
     - 5.645 / 5.638
     - 5.601 / 5.589

The last change holds the reset window's last node, which the reset detector's gate kicked 0.35 V
below VSSH in the stress bench on the first edge after its operating point (5.846 V at ff_hot,
125 C, 5.817 V at -40 C); the stress bench then read 5.645 and 5.663 V. The built sizing is the one
with the lowest stress among those that meet the buffer delay row and both short-pulse rows. On the
whole circuit at ss_cold, 125 C, VSSH 0 V it gives 3.41 ns rising and 3.51 ns falling in the CI run
of commit 10ab640, against the 3.0 ns goal. The review's trial of a front end two to three times wider
reached 2.94 to 3.06 ns with a sense trip near half of VH and 5.71 to 5.82 V of gate stress. The
raised trip that rejects runts costs about 0.25 ns of sense delay on each edge at ss_cold, 125 C,
because Q and QB move at about 3 V/ns there, so the goal rows stay missed and printed.

Strobe-reset keeper during INIT
-------------------------------

The follower keeper of the strobe-reset NAND was gated by IN as a stand-in for the complement of
strobe_reset_ok. While INIT is high the two differ, and the keeper conducted against its stack
for the two clocks of INIT, 0.12 to 0.22 mA from VDDL. It is now gated by reset_ok_b from a
0.5/1 um inverter on strobe_reset_ok. In the pulse generator alone with IN high through INIT, the
VDDL current 3 to 9 ns after INIT rises fell from 169, 125 and 223 uA to 10, 10 and 23 uA at tt,
ss_cold and ff_hot, the idle current of the reference and the delay sources.

Slew edges at fast ramps
------------------------

The slew benches placed their edges inside the ramps at a fifth of the ramp. Above about
10 V/ns the ramp ended before the IN edge had passed the input buffer and the pulse generator
(0.6 to 0.9 ns), so no pulse reached the core while VSSH moved. Each IN edge now leads the middle
of its ramp by 1 ns, and the measure counts an edge as at a ramp when its own SETG or RSTG pulse
overlaps the ramp. A VSSH step of a few millivolts from the supply current of a fast edge then
read as a ramp at 50 V/ns, so a ramp must also move VSSH by more than 1 V.

Stalled seeds at 50 V/ns
------------------------

At 50 V/ns, in 30 mismatch seeds at tt, two seeds stalled in ngspice's time step with gear
integration (seeds 12 and 30 on the front end of commit f92a236, seeds 7 and 19 on the built one) and
ran for 10 minutes and more against 30 to 55 s for the others. They were stopped and stand
unmeasured in the record. A smaller maximum step and other solver options were not tried.

Bench time
----------

The CI run of commit f92a236 took 38 min 37 s, 855 s of it the planted faults, nearly all the model
fault. The model bench compared the model with three whole-circuit runs of 140 ns; it now makes one
run of 197 ns in which VSSH steps from 0 to 2.5 to 5 V at 0.5 V/ns, with a fall and a rise measured
at each level on each side's second pulse, because the first set pulse after the operating point is
0.2 ns fast. The model error at tt then read 2.13% in place of 1.07%, since the edges come 10 to 35
ns after a VSSH step. The whole-circuit run goes beside the stage decks, one ngspice each, so the
bench takes about 160 s a corner in place of 280 s, which matters most under the model's fault,
where the corners run two at a time. The function bench's four refresh races sit on the refreshes at
725 to 2645 ns in place of 1365 to 3285 ns, and the stopped-clock instance of each power-up bench
runs as a bench of its own beside the one with the clock. Breakpoints only around the edges and ramp
corners of the stress bench saved almost nothing, because the time goes where the circuit switches,
which is where the peaks are. The stress rows instead run at ss_cold and ff_hot only, at both
temperature ends. The short-pulse bench keeps its pulses 25 ns apart: at 16 ns a 1.5 ns low pulse at
ss_cold, -40 C flipped the latch for 0.92 ns in place of 1.21 ns, because the mirror nodes had not
recovered from the pulse before, and its width error read 0.67 ns.

The deglitch mode added a bench at twelve points, the delay bench at twelve more with DGL high, a
second whole-circuit run in the model bench and a fault, and the clean-clone CI run of commit 8710c55
took 32 min 42 s, with three stress runs of this work beside its faults. Running the model's stage decks four at a time made it worse (36 min 41 s for commit
80770ac): three corners of the model at once put about eighteen ngspice runs beside the sign-off's
own eight, and every other bench ran 15 to 30% slower. The stage decks run one at a time again, and
the two whole-circuit runs take a 50 ps step in place of 20 ps, which halves their time and moves
their delays by 0.25 to 0.45% at ss_cold. The deglitch fault first moved the filter's source to the
wrong bias, which the deglitch bench caught, at twelve points of up to two minutes each; it now
swaps the controls of the input selection, which the pulse bench catches in seconds. Pulses 14 ns
apart in place of 20 ns in the deglitch bench were tried to shorten it, but at ss_cold, 125 C the
width error rose from 0.40 to 0.48 ns, so the bench keeps its spacing.

Slew benches under mismatch
---------------------------

Once the probes of schematic device names left the slew benches, so that they run on the
extracted core, the benches wrote only IN, OUT and VSSH. The 30 mismatch samples then printed
identical counts of zero, and the sign-off stopped the slew_mismatch row as showing no effect of
mismatch. The benches then wrote Q and QB and printed the least difference between the latch
node held high and the one held low while IN is held, but that moved only from 4.930 to 4.945 V
over the 30 samples, too little to show a design near its edge. They now write VH, DS and DR and
print the peak drive of the diode that pulls the latch towards the other state (VH less DR while
IN holds it set, VH less DS while it holds it reset). The diode runs below threshold there, so
its 0.64 to 0.70 V over 30 seeds at tt on the schematic stand for one to two decades of diode
current. The benches also count every excursion of OUT more than 10% of VH off its rail in a
held interval, at every simulated point, because an edge detector of the buffer could fire on a
latch node that bumps without flipping.

Pulse generator stress
----------------------

A scan of every device in the first cut found the inner nodes of the strobe-reset NAND3 floating
on each rising edge of IN. set_b and the strobe-reset term fell together while the strobe was
low, both inner nodes were kicked to -0.55 V, and the top device saw 2.51 V at ff, -40 C. Other
stacks did the same (-0.33 V and +2.31 V). Every inner node of a NAND or NOR stack now has a
keeper for each input below it, and the complex gates for set_b and reset_b are split into plain
NAND and NOR gates, which take keepers without a DC fight.

The first keepers held each node only through the input just below it. The middle node of a
three-high stack was then reached only through an NMOS, and a rising gate lifted it to 2.60 V. A
keeper for every input below cured it. In the setg_active NAND, set_b sat at the output end and
rose at every pulse end while the node was held at VDDL, which lifted the node to 2.12 V. In every
stack the input that rises last now sits at the output end.

The falling top plate pulled the switch gate setg_off to -0.16 V through the 10 um switch and put
2.14 V on the thin-oxide NOR that drove it, and REPG did the same to the request node through the
cancel transistor. The switch gates are now driven by g5v0d10v5 inverters, fed by thin-oxide
NANDs whose outputs also serve the logic, and the cancel gate has its own strong inverter. The
slower inverter then closed the switch after the bottom plate had started to rise, the precharge
switch drained the top plate, and SETG reached 3.21 V in place of 3.36 V at ff, -40 C. A lag pair
of inverters ahead of the bottom plate's driver holds the plate until the switch has closed, for
0.1 to 0.24 ns of delay. With a 6 um thick-oxide pull-up the switch opened slowly, SETG sat about
1.5 V above VSS after the bottom plate fell, Q3 left saturation inside the measurement window and
the pulse ratio fell to 0.87 at ss_cold. A 12 um pull-up gives 0.94. The wider setg_active NAND
coupled into its 0.5/1 um driver, which went to 2.21 V, so that driver and the ramp sense inverters
are 1/2 um.

These three rounds brought the worst thin-oxide pair in the pulse generator from 0.45 to 0.53 V
above VDDL down to 0.10 to 0.16 V in the stress bench. What remains is the gate-drain overshoot of
ordinary static gates while their inputs switch, and no node floats or couples from a plate any
more. A chain of inverters at fan-out 4 in the same models, run outside the project's benches,
overshot VDDL by 58 to 86 mV at ss_cold, so the 50 mV criterion is not met by plain logic at these
edge rates without loading every fast node. The stress_thin_oxide row stays open with its figure.

The stress bench first read the thin-oxide figure about 15% low, because its 100 ps step missed
the peaks of spikes about 50 ps wide. It now puts breakpoints every 10 ps from just before each IN
edge until the replica pulse has ended, and for 0.5 ns after each corner of the VSSH ramps. On
the first edge a 0.5 ps step reads 184.5 mV, the breakpoints 170.9 mV and a 5 ps step 157.8 mV,
because every breakpoint restarts ngspice at first order. The bench now takes about 5 minutes a
corner in place of 30 s.

A fourth round replaced 17 of the 19 keepers with followers gated by the complement of the input
below them, so that a kept NMOS-stack node rests a threshold below VDDL and a PMOS-stack node a
threshold above VSS, and cut the drivers of the lag pairs to a third and the bottom-plate drivers
to half. The worst pair on the schematic fell from 179.6 to 159.6 mV at ss_cold, 157.6 to
128.5 mV at tt and 144.3 to 113.5 mV at ff_hot, for under 0.07 ns of delay. Longer channels on
the lag inverters, tried first, injected more charge and took the lag nodes 250 to 305 mV below
VSS. What remains is the Miller kick of ordinary static gates (36 nodes at ss_cold). At VDDL
1.62 V and -40 C the two thresholds add up to nearly VDDL, so a node driven at fan-out 1 to 2
floats for most of its input's swing and takes Cgd/C of that swing, 0.1 to 0.16 V. Slowing one
stage moves the kick to the next. The row stays out of reach with its figure.

Time step at coincident edges
-----------------------------

With RFS and IN edges at the same instant, ngspice's default trapezoidal integration stopped with
"timestep too small" at ss_cold and ss at 125 C in the block's own test decks. Those decks use
method=gear.

Time step of the 10 us benches
------------------------------

In early_us at ss_cold, with EN high through the 10 us ramp and CLK at 6.25 MHz, the sequencer's
second strobe came one clock late (1.126 us) and no refresh followed before the end of the run.
The sequencer alone with its kit cells did the same with a 4 ns TMAX and gave 0.966 us, as the RTL
does, with 250 ps, so one flip-flop of the counter lost a clock to the coarse step. Gear
integration and trtol=1 also gave 0.966 us in the sequencer alone. The benches instead get a
marker source that puts breakpoints 0.2 to 2 ns after every clock edge, which bounds the step
where the flip-flops switch and nowhere else. The second strobe comes at
966 ns at ss_cold, and the run took 5 minutes.

Flip stage of the delay model
-----------------------------

The model first took the latch flip as the latch node's charge over the settled pulse current,
C (VH/2) / (k N IREF - I_l). Fitted to the core at tt it needed a latch current I_l of 480 to
510 uA against 600 uA of drive, because the flip time barely moves with IREF (0.58 ns at 8 uA,
0.53 ns at 12 uA). The latch flips during the surge, not in the settled pulse. The flip stage is
now Q_f / (k (I_s + N IREF)) with a surge current I_s, which came out at 320 to 400 uA at tt,
close to the surge that the architecture budgets.

Gate drive of the core deck
---------------------------

The model's core deck first drove both gates with one level and one rise time, the lower level and
the slower rise of the two edges. With the reset gate's bottom-plate driver shrunk to an eighth,
the set path then took the slow reset rise and the model read the rising edge 12% slow against the
whole circuit, while the falling edge agreed within 1%. Each gate now gets its own level and rise
from the pulse generator.

Delay against VSSH
------------------

The delay sweep of the datasheet falls by 0.17 to 0.4 ns from VSSH 0 to 1.25 V and by only 0.05 to
0.14 ns from 1.25 to 5 V. With VSSH low the cascode gate VB is only about 2.3 to 2.8 V above
ground, so the pulse transistor works in triode under the cascode and the surge is weaker. A
straight line in VSSH through the 0 and 5 V points would read about 5% slow at 2.5 V. The sink
and flip stages carry w(VSSH) = (1 + s exp(-VSSH/V_w)) / (1 + s), fitted to the core at 0, 1.25
and 5 V, and the model is compared with the whole circuit at 0, 2.5 and 5 V.

A circuit fault for the model
-----------------------------

The model's stage decks wire each block to its next stage, so a slip inside a block moves the
stage delays and the whole circuit's delay alike, and the model still agrees. This was tried with
the first buffer stage's widths swapped, its NMOS at l=2, the reset gate's bottom-plate driver at
an eighth of its width, the replica delay plate at 28 um in place of 2.8 um and the set gate's
precharge switch held on: the model followed each within 6% at tt (2.4% at ss_cold for the
precharge switch). With the fall delay plate at a quarter of its area the whole circuit's delay
moved by less than 0.3%. Only a slip in how the blocks are joined escapes the stage decks, so the
planted fault for model_delay swaps Q and QB at the buffer's input in the top level.

Deglitch width spread
---------------------

The first deglitch filter switched each ramp's IREF-mirrored source at its drain, as the rise and
fall delays of the pulse generator do. Each time the source turned on it dumped the charge of its
drain into the small plate, and the rejected width spread over the corners about twice as far as
the plate and current alone explain. Each source now runs whenever DGL is high, and the ramp held
in reset sinks its 10 uA through the reset device. The low ramp's plate is smaller than the high
one's (1.9 against 2.1 um square), because the core lengthens a high pulse by about 0.2 ns more than
a low one.

Under-voltage detector
----------------------

The floating under-voltage hold-low is not built. Its detector must trip between 3.6 and 4.3 V of
VH - VSSH at every corner and at both temperature ends, with no resistor, at most 0.3 uA, and fast
enough that OUT is low 50 ns after a 1 V/us fall crosses the falling threshold. No detector tried
met the threshold window, and none came near the speed:

- A diode-connected g5v0d10v5 device near its zero-temperature-coefficient current (about 11 uA
  a square for the NMOS) reads 1.22, 1.32 and 1.43 V at ff, tt and ss, about 8% either way, which
  alone fills the +-8.9% window. Away from that current each device drifts by 1 to 2 mV/K.
- Two diode stacks across VH with their currents compared through mirrors, every mix of up to six
  PMOS and NMOS at l=20: the best pair spread 0.55 V (4.03 to 4.58 V), with currents at the trip
  between 1e-19 and 5e-10 A, too small to be fast or to stand above leakage.
- A PMOS diode stack from VH into an NMOS sink gated by VM, sensed by an inverter: the threshold is
  a sum of device thresholds, and it spread more than 1 V over the corners.
- A comparator between VM and the node two PMOS diodes below VH in hsls_vmid: about 1.0 V of
  spread (3.7 to 4.7 V).
- An inverter on VM: it trips in range only when skewed hard to its NMOS, and then spread from
  3.84 to 5.0 V.

The speed row is harder still. At 1 V/us the 50 ns allow 50 mV of overdrive, which moves a
comparator on tens of nanoamperes by only millivolts in that time, so the comparator needs about
a microampere near its trip. The difference of a PMOS and an NMOS diode drop at the same low
current cancels the process corners (0.21 to 0.23 V at 30 nA at every corner), and is the likely
reference, with a gain of about 18 or a PTAT term from subthreshold pairs, and a comparator that
draws its current only near the trip.

The hold itself was tried on the schematic with an ideal detector standing in: a 1 um PMOS that
holds the buffer's front node at VH, the set window shut by a NOR in its last stage, and a 2 um
NMOS that clears Q. The buffer delay moved by 1 to 5 ps, 20 mismatch seeds of the stopped-clock
10 ns ramp at tt left OUT low, and a sag of VH to 3 V at tt and at ff_hot, 125 C held OUT low and
let it follow IN at the first refresh. None of it is in the cells, because nothing drives it yet.

Floating level path node
------------------------

After the pass gate for the deglitch mode moved the pulse generator's edges by tens of
picoseconds, the stress bench at ff_hot, 125 C read 5.727 V drain to source on level_p2 at the first
set after the operating point. Once Q is set, both devices of the level path's pull-up are off, and
the rising gates q_s and qb_n had kicked their shared node level_up 0.15 V above VH, where it stayed.
A 0.42 um PMOS gated by reset_1, the complement of qb_n, now holds level_up at VH whenever level_p2
is off, so it never conducts into the front node. On the schematic the figure fell from 5.777 to
5.610 V, with the worst pair moving to the reset window's first stage. A tie gated by q_n gave the
same figure but would pull the front node up against the set detector during every set flip.
