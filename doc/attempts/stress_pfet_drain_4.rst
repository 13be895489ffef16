stress_pfet_drain, attempt 4
============================

Design notes, Front end sized to its loads.

The buffer's window chains at l=0.5, sized for the gates that each stage drives. In the core deck
at ff, -40 C and 125 C the worst PMOS drain to source went from 5.742 and 5.771 V to 5.633 and
5.621 V.
