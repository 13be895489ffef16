stress_gate, attempt 4
======================

Design notes, Front end sized to its loads.

The buffer's window chains at l=0.5, with the middle stage carrying the wider gates of the last
one and the last stage sized for the detector's gate. In the core deck at ff, 125 C and -40 C the
worst gate pair went from 6.108 and 6.065 V to 5.883 and 6.030 V, and the front node, kicked
0.53 V above VH by qb_n through the reset detector, became the worst node.
