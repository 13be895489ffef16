stress_thin_oxide, attempt 1
============================

Design notes, Pulse generator stress.

A keeper for every input below each inner node of the NAND and NOR stacks, and plain gates in place
of the complex ones, took the worst pair from 0.45 to 0.53 V above VDDL to about 0.2 V.
