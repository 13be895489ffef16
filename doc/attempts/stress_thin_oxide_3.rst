stress_thin_oxide, attempt 3
============================

Design notes, Pulse generator stress.

The input that rises last at the output end of every stack, and 1/2 um drivers where a wide NAND
coupled into them, brought the figure to 0.10 to 0.16 V. A plain inverter chain at fan-out 4
overshoots 58 to 86 mV at ss_cold.
