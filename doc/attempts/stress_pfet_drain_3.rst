stress_pfet_drain, attempt 3
============================

Design notes, Stress of the drawn core.

VSSH shields and the deep n-well under the lanes left 5.53 V at ff_hot on the first stage of the
buffer's dummy chain, whose output fell 28 mV below VSSH inside a rising ramp.
