stress_pfet_drain, attempt 6
============================

Design notes, Front end sized to its loads.

On the built front end, with the reset window's last stage holding its node with a 2 um NMOS, the
stress bench read 5.663 V at ff, -40 C (the reset window's last node on the first edge after
the operating point) and 5.593 V at ff_hot, 125 C, where the first window stage on QB passes VH
by 0.09 V at an edge inside a ramp. VH at 5.5 V above VSSH equals the rating.

On the circuit as it now stands, with the deglitch mode's input selection in the pulse generator
and the level path's inner node tied to VH, the clean-clone CI run of commit e3f7bea read 5.662 V
at ff_hot, -40 C and 5.595 V at 125 C. Before the tie, the level path's floating inner node read
5.727 V at 125 C (design notes, Floating level path node).
