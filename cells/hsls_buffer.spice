.subckt hsls_buffer VH VSSH Q QB OUT

* tapered inverters
* the output stage is split into parallel instances because the nfet_g5v0d10v5 model fails its check (negative pclm) for multi-finger devices wider than about 12 um
Xp1 A1 Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 A1 Q VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 A2 A1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn2 A2 A1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 A3 A2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xn3 A3 A2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xp4_1 OUT A3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xp4_2 OUT A3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xp4_3 OUT A3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xn4_1 OUT A3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xn4_2 OUT A3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* dummy stages on qb
Xp1_dummy B1 QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1_dummy B1 QB VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2_dummy B2 B1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn2_dummy B2 B1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads
Cw_a1 A1 VSSH 2f
Cw_a2 A2 VSSH 3f
Cw_a3 A3 VSSH 5f
Cw_out OUT VSSH 10f
Cw_b1 B1 VSSH 2f
Cw_b2 B2 VSSH 3f
.ends hsls_buffer
