stress_thin_oxide, attempt 2
============================

Design notes, Pulse generator stress.

Thick-oxide inverters for the switch gates, a strong inverter for the cancel gate and a lag pair
ahead of the bottom plate's driver removed the coupling from the bootstrap plates into thin-oxide
gates.
