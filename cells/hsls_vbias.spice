.subckt hsls_vbias VH VSS VB

* capacitive divider
XC1 VH tu sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 tu VB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3 VB tl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4 tl VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* dc divider
* twelve diodes of l=8, each in its own n-well, hold the stack under 100 nA at 10.5 V
XD1 u1 u1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 u2 u2 u1 u1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 tu tu u2 u2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 u3 u3 tu tu sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 u4 u4 u3 u3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 VB VB u4 u4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 l1 l1 VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8 l2 l2 l1 l1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9 tl tl l2 l2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD10 l3 l3 tl tl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD11 l4 l4 l3 l3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD12 VSS VSS l4 l4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hsls_vbias
