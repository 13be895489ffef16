stress_gate, attempt 6
======================

Design notes, Front end sized to its loads.

On the built front end (sense hold stacks enabled by the other latch node, with a tie on each
inner node, and the middle and last stages of both windows driven harder), the stress bench read
5.663 V at ff, -40 C and 5.645 V at ff_hot, 125 C. The worst pair at -40 C is the reset detector's
window gate against its n-well, kicked 0.16 V below VSSH on the first edge after the bench's
operating point, from which the latch starts with Q and QB both at 2.06 V. With VH 5.5 V above
VSSH, equal to the rating, any stage that swings the whole floating supply overshoots it.

On the circuit as it now stands, with the deglitch mode's input selection in the pulse generator
and the level path's inner node tied to VH, the clean-clone CI run of commit e3f7bea read 5.662 V
at ff_hot, -40 C and 5.647 V at 125 C, on the same first edge after the operating point.
