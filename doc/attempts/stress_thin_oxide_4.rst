stress_thin_oxide, attempt 4
============================

Design notes, Pulse generator stress.

Followers gated by the complement of the input below in place of 17 of the 19 keepers, and lag and
plate drivers at a third and a half of their width, took the worst pair on the schematic core from
179.6 to 159.6 mV at ss_cold, read with breakpoints around every edge. What remains is the Miller
kick of ordinary static gates at fan-out 1 to 2.

On the circuit as it now stands, with the deglitch mode's input selection in the pulse generator,
the clean-clone CI run of commit e3f7bea read 159.5 mV at ss_cold, -40 C on the extracted core,
108.9 mV at 125 C and 141 mV at ff_hot, -40 C.
