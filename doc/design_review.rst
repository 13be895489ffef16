Design review
=============

The plan of hsls was reviewed before design work started, by reading it against the
specification and working concrete cases through it by hand and with small operating-point
runs. A second reading of the plan added four cases, and reviews of the built design added the
rows after them. The table keeps every fault that held, with the fix that the design carries and
the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, -40 C and VDDL 1.62 V the pulse transistor, with its source on the Wilson stack
       and body effect, gets 1.07 V of gate drive and passes about 43 uA.
     - serious
     - The pulse gates are bootstrapped from a MIM capacitor precharged to VDDL, to at least
       2.4 V at ss_cold and at most 3.5 V at ff.
     - pulse bench at ss_cold at both VSSH, printing VDS of Q3 and the boosted gate voltage
   * - With VSSH at 5 V the conducting pulse transistor sees about 8.5 V on its drain and adds
       2.5 times its current by impact ionisation.
     - serious
     - An nfet_g5v0d10v5 cascode on VB (half of VH) splits the drain voltage.
     - pulse bench at VSSH 5 V, printing the current at D beside the current at S and VDS of both
       high-voltage devices
   * - Common-mode clamps gated by the other side's D regenerate and steer the whole
       common-mode current into one diode.
     - serious
     - The clamps are gated by a replica branch (held-off sink, cascode and diode on DX) at unity
       gain.
     - slew and slew_mismatch rows
   * - Node D carries about ten times the charge in the first delay budget.
     - serious
     - The mirror runs at about 1 V of overdrive, the clamp gates sit on DX, the boosted gate
       gives a large surge and the pulse is at least twice the core's flip time.
     - delay rows at ss at both temperatures, and the time for D to fall in the pulse bench
   * - Only the falling edge went through a weak latch NMOS, 1.1 to 1.7 ns of skew at ss_cold.
     - serious
     - Push-pull drive: each pulse pulls one latch node up through a PMOS output and the other
       down through an NMOS mirror on VSSH.
     - skew row at every corner and temperature
   * - Hold and flip limits of the latch were taken at the wrong corners.
     - serious
     - Flip is shown at ff, -40 C, VH 5.5 V and hold at ss and ff at 125 C.
     - delay rows at ff, -40 C, and the slew rows
   * - With EN and the clock running before VH is up, the reset pulse is lost and the latch may
       power up set.
     - serious
     - The datasheet requires EN to rise after VH is valid, and the sequencer re-sends IN two
       clocks after its reset.
     - startup_ns and startup_us; the early_ns and early_us benches print the orders that the
       datasheet rules out
   * - A falling ramp forward-biases the p+ drains of D and DX inside the deep n-well, the
       emitter of a parasitic PNP.
     - serious
     - Rings in the layout (an n+ ring at VH and a p+ ring at VSSH between the mirror and the
       latch p-well).
     - slew bench figure of the junction current; the ring placement is not drawn yet
   * - The CI time was priced several times too low.
     - serious
     - Every deck gives TMAX, the clock is held during the slow ramp, and the README records
       each bench's time.
     - the whole CI run
   * - A PMOS cascode with its gate on VSSH takes none of the voltage.
     - serious
     - Replaced by the NMOS cascode on VB.
     - as the cascode case above
   * - An isolated pulse transistor with its body on S drives S below ground on a falling ramp.
     - serious
     - The pulse transistor stays in the substrate, and its gate is bootstrapped.
     - slew benches, peak VGS of Q3
   * - A clamp four times the replica's width starves the diode during a ramp.
     - serious
     - The clamp has the width and length of the replica diode.
     - slew and slew2 with edges inside the ramps
   * - Push-pull drive does not cancel common-mode current in a held state.
     - serious
     - The hold budget counts k times the remainder on both latch nodes.
     - slew rows
   * - After a falling ramp the replica clamps arrive too late on the next rise.
     - serious
     - The replica sink is fired for about 1.5 ns after every set, reset and refresh pulse.
     - slew, slew2 and slew_mismatch, in the order of ramps that contains the case
   * - A single MIM capacitor of the VB divider would carry up to 5.25 V.
     - serious
     - Each arm is two MIM capacitors in series with the middle on a divider tap, and the DC
       stacks are PMOS diodes in their own n-wells.
     - largest capacitor voltage printed by the pulse bench
   * - A pulse during a falling ramp loses about 32 uA per V/ns to dragging D down.
     - serious
     - The flip budget is k times 0.7 of nominal less 32 uA per V/ns.
     - edges inside the ramps in slew and slew2
   * - Energy was under-counted (21 pJ).
     - minor
     - Recounted at about 35 pJ, under the 60 pJ limit.
     - energy row
   * - Static current is dominated by D recovering after the last pulse.
     - minor
     - Static current is read at least 1 us after the last edge.
     - static rows
   * - The INIT reset ignored an IN edge just before it.
     - minor
     - The sequencer re-sends IN two clocks after the reset.
     - start-up benches sample OUT between the reset and the second strobe
   * - At VSSH 0 V the cascode limits the surge to about 0.3 mA at ss.
     - minor
     - The delay budget is 4.0 ns at ss and the pulse at least twice the flip time.
     - delay rows
   * - A boosted gate of 4 V at ff lifts S past the 1.95 V limit of Q3 at VSSH 5 V.
     - minor
     - The boosted gate is capped at 3.5 V.
     - pulse bench, VDS of Q3 at VSSH 5 V
   * - On a falling ramp the output PMOS of the mirror sees about 6 V from gate to drain.
     - minor
     - None yet; the figure is printed.
     - slew bench, peak gate-drain voltage
   * - The replica pulse after a refresh feeds both D nodes through the clamps and starves an
       IN edge whose pulse starts during it (delay about 6.3 ns at the slow corner).
     - serious
     - The replica pulse is cancelled as soon as a set or reset pulse starts.
     - function bench, IN edges placed across the refresh and replica pulses
   * - The slew bench started with IN high and no rising edge, so the simulator chose the latch
       state and a latch that fell to the wrong state could pass.
     - serious
     - The slew benches send a real IN rise first and count an upset whenever OUT differs from
       IN while IN is held.
     - slew, slew2 and slew_mismatch
   * - The replica sink was both fired after every pulse and tied off, with no port for its
       pulse.
     - serious
     - hsls_core has a replica gate port (REPG), driven by a third bootstrapped driver in
       hsls_pulsegen.
     - slew benches
   * - Stopping CLK or dropping EN between the reset strobe and the second strobe leaves OUT low
       with IN high.
     - serious
     - The datasheet requires EN to stay high and CLK to run for at least seven clock cycles
       after EN rises, until the second strobe.
     - datasheet rule; the sequencer testbench runs EN toggled inside the start-up window and a
       stopped clock

Review of the first build
-------------------------

The first build was read cell by cell and bench by bench, with short simulations at one corner
each and a scan of every device's terminal voltages in a slew deck with gear integration.
Function held in every case tried. The faults found are device stress and four flaws of the
benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On a falling VSSH ramp at ff_hot, D and DX rise 0.5 to 0.75 V above VH through the diode
       drain junctions while the latch nodes, SN and RN sit at VSSH. The ratio-6 outputs of the
       mirror see 6.26 to 6.29 V from gate to drain and 5.71 V from drain to source, the ratio-1
       outputs 5.87 to 5.89 V, against 5.5 V.
     - serious
     - Each output group drives its node through a PMOS cascode on the floating mid-rail VM
       (hsls_vmid), and long weak PMOS gated by VM return D and DX to VH after a ramp.
     - stress rows at every corner; the mirror outputs now see at most 4.7 V, and the gate row
       stays open at 5.56 V (ff_hot) on the latch node's overshoot
   * - The first set or reset after a falling ramp drags Q about 0.2 V below VSSH and lifts QB
       0.2 V above VH, through the gate-drain capacitance of output PMOS that are still off: 5.69
       to 5.72 V on the latch and on the buffer's first stage.
     - serious
     - The returns start every pulse with D at VH, and the cascodes keep the swing of D off the
       latch nodes.
     - stress bench, the first edge after each falling ramp (Q and QB within 20 mV of their rails
       there at ff_hot)
   * - The inner nodes of the strobe-reset NAND3 in the pulse generator float while set_b falls
       and are kicked to -0.46 V, so one device sees 2.43 V from drain to source at ff_hot; about
       twenty other thin-oxide devices see 2.02 to 2.17 V from coupling above VDDL.
     - serious
     - See the pulse generator notes in the design notes.
     - stress_thin_oxide row, at most 50 mV above VDDL
   * - The drain junction current of the mirror on a falling ramp is the emitter current of the
       deep n-well's parasitic PNP, 16 to 20 uA at 1 V/ns and 1.2 mA at 50 V/ns.
     - serious
     - The returns lower it, and the drawn core has an n+ ring at VH and a p+ ring at VSSH between
       every p+ region on D or DX and the latch p-well.
     - junction figure of the pulse bench's ramp, and the rings of the drawn core
   * - In the slew benches the rise with IN held low lay inside the interval opened by an edge
       inside the previous ramp, so an upset there counted only as a missed ramp edge, which no
       row reads.
     - serious
     - After an edge inside a ramp, OUT is judged once for the follow and every later change of
       state counts as an upset.
     - slew rows, and a short test of the measurement
   * - The Wilson bench loaded the sink with a 10/1 diode, not with the mirror it drives.
     - minor
     - The bench loads the sink with the floating mirror at VH.
     - wilson_phase_margin row
   * - The wire loads of SETG, RSTG and REPG were counted twice, at the top level and in the
       pulse generator.
     - minor
     - They are counted once, at the top level, because those wires run outside the drawn core.
     - every whole-circuit bench
   * - The 10 us early start-up bench was not valid at ss_cold. With a 4 ns step the simulated
       counter lost one clock and sent the second strobe at 1.126 us in place of 0.966 us.
     - minor
     - Breakpoints 0.2 to 2 ns after every clock edge bound the step while the flip-flops switch.
     - early_us prints the second strobe's time (966 ns at ss_cold, as the RTL gives)

Review of the drawn core
------------------------

The drawn core was read with its benches and layout script, with short simulations at one corner
each on the extracted core. Every row of the specification was met. The faults found are a slow
output edge, four capacitors that no longer earned their place, a stress figure read low, figures
without a bench behind them and a CI script that could not run with the system's Python.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold, 125 C, VSSH 0 V the extracted circuit rose in 2.61 ns and fell in 3.66 ns, a
       skew of 1.05 ns. The buffer read only Q, so OUT fell only when the NMOS mirror, fed from
       an idle ratio-1 node, pulled Q down, about 0.9 ns after QB had risen.
     - serious
     - The buffer's front end takes each output edge from the latch node that is pulled up: Q
       rising and QB rising each fire an edge detector on the front node, a level path that
       conducts only when Q and QB agree sets it after a pulse that finds the latch in its
       state, and a keeper holds it. The buffer is drawn with the core.
     - delay rows, the goals of at most 3.0 ns on both edges and 0.3 ns of skew at ss_cold,
       125 C (printed), the buffer delay row of the core, OUT excursions in the slew benches,
       and the planted set-window fault
   * - The four 3x3 MIMs on the ratio-1 nodes tripled their capacitance and slowed the falling
       edge by 0.38 ns at ss_cold, 125 C, while the stress they were added against had moved to
       the cascodes and the deep n-well.
     - minor
     - Removed from the mirror and the layout.
     - slew, slew2 and stress at every corner on the extracted core
   * - The 5 V stress rows cannot be met by any stage that swings the whole floating supply,
       because VH 5.5 V above VSSH equals the devices' rating and every such stage overshoots
       its rails at its edges.
     - serious
     - None within this architecture. The rows stay printed and unmet with their best figures,
       marked out of reach with the records of their attempts, and the datasheet states the
       conflict between the top of VH's range and the rating.
     - stress_gate and stress_pfet_drain
   * - The stress bench's 100 ps step read the thin-oxide overshoot about 15% low (152.7 mV
       against 174.9 mV at a 5 ps step, ss_cold).
     - minor
     - Breakpoints about 10 ps around every edge of the stress bench, and a fourth attempt on
       the pulse generator's lag and plate-driver inverters.
     - stress_thin_oxide
   * - The latch cell's hold and flip figures came from no bench, no slew run covered ss at
       125 C, and the slew benches' latch margin moved by only 15 mV over 30 seeds.
     - serious
     - The latch bench draws a current out of one mirror diode and finds the largest that the
       latch holds and the smallest that flips it. It showed the latch too weak to hold
       (3.1 uA against 10 uA at ss, 125 C), and the latch inverters were strengthened. The slew
       benches print the peak drive of the diode that threatens the held state.
     - latch_hold and latch_flip rows, slew at ss, 125 C among the crossings, and the drive's
       spread over the 30 seeds of slew_mismatch
   * - On a clean clone with the system's Python first on PATH, .ci/run stopped at
       ``pip install pytest`` in an externally managed environment, before any check ran.
     - serious
     - .ci/run installs NumPy and pytest into a virtual environment under build/.
     - .ci/run on a clean clone with the system's Python and with the Python of the tools
   * - At ff_hot the middle and last nodes of the set window chain, held by w=0.42 l=1
       inverters at fan-out 1, were kicked 0.27 to 0.41 V past the rails by the next gates and
       the detector's gate-drain charge, and the front node 0.17 V by the wiring of q_s and qb_n
       (6.115 V gate, 5.774 V PMOS drain, 6.064 V and 5.891 V at ff, -40 C, where the rows did
       not run).
     - serious
     - Window chains at l=0.5 with each stage sized for the gates it drives, the reset detector
       with its window gate next to the front node, the front node's crossing tracks next to the
       supply tracks, q_n stretched to the wiring of qb_n, and a tie on each sense hold stack's
       inner node. The rows still miss 5.5 V because VH equals the rating, and stay out of reach
       with records of these attempts.
     - stress rows at ss_cold and ff_hot, each at -40 C and 125 C
   * - The buffer delay row ran at each corner's own temperature, so ss was judged at -40 C
       (1.26 ns) while ss at 125 C gave 1.515 ns rising and 1.653 ns falling against 1.5 ns.
     - serious
     - The row and the core delay row run at -40 C and 125 C, and the front end's NMOS side,
       stage 3 and the output stage were widened to meet it with the higher sense trip.
     - buffer_delay and core_delay at both temperature ends and both VSSH levels
   * - The 3.0 ns goal and the stress figure pull against each other. A front end two to three
       times wider met the goal but lifted the gate figure to 5.71 to 5.82 V.
     - minor
     - Each overshooting node got a driver scaled to its own load. The goal is not met together
       with the runt rejection below, whose raised sense trip costs about 0.25 ns at ss_cold,
       125 C. The design notes record every sizing tried with its delay and stress.
     - delay_rise_goal and delay_fall_goal (printed), stress rows, and the design notes,
       Front end sized to its loads
   * - A 0.5 ns high pulse on IN overlapped the set and reset pulses, Q rose to 3.0 V and fell
       back without crossing QB, and the set detector fired on the runt through a sense trip
       near half of VH, giving a 1.5 to 2 ns OUT pulse that the latch never made.
     - serious
     - Each sense inverter has a hold stack that lifts its trip to about 0.68 of VH while the
       other latch node is high and lets it fall to about 0.46 of VH once that node has
       fallen, so runts fire no detector and a flip cut short by the next edge still reaches
       OUT.
     - short-pulse bench: short_pulse_unmade and short_pulse_width at every corner, both
       temperature ends and both VSSH levels
   * - While INIT was high, the follower keeper of the strobe-reset NAND conducted against its
       stack and drew 0.12 to 0.22 mA from VDDL for two clocks.
     - minor
     - The keeper is gated by a true complement of strobe_reset_ok from its own inverter; the
       VDDL current during INIT fell to the reference's 10 uA at tt and ss_cold.
     - function bench; the pulse generator's own scratch run, not kept
   * - Above about 10 V/ns the slew bench put no IN edge inside a ramp, because the ramp ended
       before the input buffer's delay.
     - minor
     - Each IN edge leads the middle of its ramp by 1 ns, so its pulse is on at the core while
       VSSH moves, and the slew measure counts the pulses that overlap a ramp.
     - slew and slew2, and the 50 V/ns record outside CI (make slew50)
