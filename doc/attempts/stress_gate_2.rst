stress_gate, attempt 2
======================

Design notes, Mirror stress on falling ramps.

Latch node capacitors and charge-compensation capacitors cut the latch node's overshoot at a flip
from 85 mV to 15 to 22 mV on the schematic. The buffer still overshot its rails at every edge, 5.52
to 5.54 V at the ff corners.
