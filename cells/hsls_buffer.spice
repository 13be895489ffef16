.subckt hsls_buffer VH VSSH Q QB OUT

* latch node sense, equal on Q and QB
* the trip point sits near half of VH, so a latch node that bumps during a ramp without flipping
* fires neither edge detector
Xsense_p_q q_n Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsense_n_q q_n Q VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_p_qb qb_n QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsense_n_qb qb_n QB VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffered Q for the set detector and the level path
Xq_p q_s q_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq_n q_s q_n VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge windows, three slow inverters each
Xset_delay_p1 set_1 q_s VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_n1 set_1 q_s VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_p2 set_2 set_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_n2 set_2 set_1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_p3 set_end set_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_n3 set_end set_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_p1 reset_1 qb_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_n1 reset_1 qb_n VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_p2 reset_2 reset_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_n2 reset_2 reset_1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_p3 reset_end reset_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_delay_n3 reset_end reset_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge detectors on the front node
* Q rising pulls it low and QB rising pulls it high, each until its window closes; the late gate
* sits next to the front node, so the stack's inner node is already at the rail when it arrives
Xset_top front q_s set_mid VSSH sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xset_bottom set_mid set_end VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_top front qb_n reset_mid VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset_bottom reset_mid reset_end VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level path
* conducts only when Q and QB agree, so it rests while both are high during a flip and sets the
* front node alone after a pulse that finds the latch already in its state
Xlevel_p1 level_up q_s VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlevel_p2 front qb_n level_up VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlevel_n1 level_down q_s VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlevel_n2 front qb_n level_down VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, a quarter of the level path's current or less
Xkeep_p front stage_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_n front stage_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tapered inverters
* the output stage is split into parallel instances because the nfet_g5v0d10v5 model fails its check (negative pclm) for multi-finger devices wider than about 12 um
Xp2 stage_2 front VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xn2 stage_2 front VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3 stage_3 stage_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xn3 stage_3 stage_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xp4_1 OUT stage_3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xp4_2 OUT stage_3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xp4_3 OUT stage_3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Xn4_1 OUT stage_3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xn4_2 OUT stage_3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
.ends hsls_buffer
