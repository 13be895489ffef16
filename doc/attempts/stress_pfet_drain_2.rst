stress_pfet_drain, attempt 2
============================

Design notes, Mirror stress on falling ramps.

Latch node and charge-compensation capacitors left 5.52 to 5.54 V on the buffer at the ff corners on
the schematic.
