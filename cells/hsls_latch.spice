.subckt hsls_latch VH VSSH Q QB SN RN

* cross-coupled inverters
* sized on the latch testbench, the weakest hold at ss 125 C against the strongest latch at ff -40 C:
* 12.5 uA drawn out of one mirror diode still holds it at ss 125 C and 31 uA flips it at ff -40 C
Xpq Q QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnq Q QB VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpqb QB Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnqb QB Q VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set pull-down mirror
* six units, equal to the pmos output ratio, so rise and fall see the same current;
* a unit of w=1 runs at about 1 V of overdrive at 100 uA, as the pmos unit does
Xdiode_set SN SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_1 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_2 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_3 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_4 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_5 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_set_6 QB SN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset pull-down mirror
Xdiode_reset RN RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_1 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_2 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_3 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_4 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_5 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull_reset_6 Q RN VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node capacitors
* about 100 fF on each node absorbs the charge that the pull-down gates couple into the held node at a flip
Xcap_q VSSH Q VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcap_qb VSSH QB VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends hsls_latch
