stress_pfet_drain, attempt 6
============================

Design notes, Front end sized to its loads.

On the built front end, with the reset window's last stage holding its node with a 2 um NMOS, the
stress bench read 5.663 V at ff, -40 C (the reset window's last node on the first edge after
the operating point) and 5.593 V at ff_hot, 125 C, where the first window stage on QB passes VH
by 0.09 V at an edge inside a ramp. VH at 5.5 V above VSSH equals the rating.
