stress_pfet_drain, attempt 1
============================

Design notes, Mirror stress on falling ramps.

Cascodes on VM kept the drains of the mirror outputs off VSSH. The buffer's PMOS, which span the
whole floating supply, still exceeded 5.5 V by their overshoot.
