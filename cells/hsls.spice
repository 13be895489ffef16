.include hsls_pulsegen.spice
.include hsls_core.spice
.include ../build/rtl/hsls_seq.spice

.subckt hsls VDDL VSS VSSH VH IN DGL EN CLK IREF OUT
Xseq VDDL VSS CLK EN RFS INIT hsls_seq
Xpulse VDDL VSS IN DGL RFS INIT IREF SETG RSTG REPG hsls_pulsegen
Xcore VDDL VSS VH VSSH IREF SETG RSTG REPG Q QB OUT hsls_core

* pulse gate wires
Csetg SETG VSS 5f
Crstg RSTG VSS 5f
Crepg REPG VSS 5f
.ends
