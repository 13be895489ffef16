stress_thin_oxide, attempt 4
============================

Design notes, Pulse generator stress.

Followers gated by the complement of the input below in place of 17 of the 19 keepers, and lag and
plate drivers at a third and a half of their width, took the worst pair on the schematic core from
179.6 to 159.6 mV at ss_cold, read with breakpoints around every edge. What remains is the Miller
kick of ordinary static gates at fan-out 1 to 2.
