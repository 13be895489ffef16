stress_pfet_drain, attempt 5
============================

Design notes, Front end sized to its loads.

A hold PMOS enabled by the other latch node on each sense inverter left its series node floating
0.27 V above VH while its own node is high, and the hold PMOS then read 5.772 V at ff, 125 C in
the core deck. A w=0.42 tie gated by the node's own sense output holds the series node at VH in
that state, which gave 5.581 and 5.590 V at ff, -40 C and 125 C.
