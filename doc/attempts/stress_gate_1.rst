stress_gate, attempt 1
======================

Design notes, Mirror stress on falling ramps.

Cascodes on the floating mid-rail VM and weak returns of D and DX to VH took the mirror outputs from
6.3 V to 4.7 V from gate to drain. The gate figure stayed above 5.5 V on the latch and the buffer,
whose stages swing the whole floating supply.
