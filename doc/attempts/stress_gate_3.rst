stress_gate, attempt 3
======================

Design notes, Stress of the drawn core.

VSSH shields between the axis risers and the deep n-well under the mirror lanes took the drawn core
from 5.63 V to 5.56 V at ff_hot. What remains is the gate-drain overshoot of the latch node held
high at the end of a falling ramp, and of the buffer at its edges, with VH 5.5 V above VSSH equal to
the rating.
