stress_gate, attempt 5
======================

Design notes, Front end sized to its loads.

The reset detector with its window gate next to the front node and qb_n on the VH side, and the
front node's crossing tracks moved next to the VSSH ring and the VH track. The core deck at ff,
-40 C and 125 C read 5.636 and 5.626 V, with the front node 0.13 V above VH and the inner nodes of
the detector and level path stacks 0.1 to 0.3 V past the rails.
