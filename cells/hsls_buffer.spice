.subckt hsls_buffer VH VSSH Q QB OUT

* latch node sense, equal on Q and QB
* while the other latch node is still high, its sense output enables a hold stack that lifts the
* trip to about 0.68 of VH, so a runt of overlapping set and reset pulses, which stops near 0.6 of
* VH beside the other node, fires no detector. Once the other node has fallen the trip drops to
* about 0.46 of VH, so a flip that a short pulse ends early still reaches OUT. The tie holds the
* stack's inner node at VH while the node's own sense output is low, where it floated 0.27 V above VH.
Xsense_p_q q_n Q VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsense_n_q q_n Q VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xsense_hold_q q_n q_s hold_q VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsense_enable_q hold_q qb_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xsense_tie_q hold_q q_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense_p_qb qb_n QB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsense_n_qb qb_n QB VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xsense_hold_qb qb_n reset_1 hold_qb VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsense_enable_qb hold_qb q_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xsense_tie_qb hold_qb qb_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffered Q for the set detector and the level path
Xq_p q_s q_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xq_n q_s q_n VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge windows, three inverters each
* every node is driven in proportion to its load: the middle nodes carry the next stage's wider
* gates, and the last stage is sized for the detector's gate, so no node is left weak beside a
* strong edge. The first reset stage is the stronger, because it also drives the QB hold gate, and
* the last reset stage's 2 um nmos holds its node against the reset detector's 5 um gate.
Xset_delay_p1 set_1 q_s VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_n1 set_1 q_s VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xset_delay_p2 set_2 set_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xset_delay_n2 set_2 set_1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_delay_p3 set_end set_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xset_delay_n3 set_end set_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_delay_p1 reset_1 qb_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_delay_n1 reset_1 qb_n VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_delay_p2 reset_2 reset_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_delay_n2 reset_2 reset_1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xreset_delay_p3 reset_end reset_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_delay_n3 reset_end reset_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* edge detectors on the front node
* Q rising pulls it low and QB rising pulls it high, each until its window closes. In the set stack
* q_s sits next to the front node, so the inner node is already at the rail when it arrives. In the
* reset stack the window gate sits there instead: at ff QB falls ahead of Q's sense, and qb_n rising
* through the detector's wide gate next to the front node kicked it 0.5 V above VH while only the
* keeper held it.
Xset_top front q_s set_mid VSSH sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xset_bottom set_mid set_end VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset_top front reset_end reset_mid VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xreset_bottom reset_mid qb_n VH VH sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* level path
* conducts only when Q and QB agree, so it rests while both are high during a flip and sets the
* front node alone after a pulse that finds the latch already in its state
Xlevel_p1 level_up q_s VH VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlevel_p2 front qb_n level_up VH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds level_up at VH whenever level_p2 is off, so that it never floats; left floating after a set
* it sat 0.15 V above VH at ff, 125 C. reset_1, the complement of qb_n, gates it, so it never pulls on the front node
Xlevel_tie level_up reset_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlevel_n1 level_down q_s VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlevel_n2 front qb_n level_down VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, a quarter of the level path's current or less
Xkeep_p front stage_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_n front stage_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tapered inverters
* the nmos side is the slow one hot, so stage_2 and the output stage carry more nmos than a plain taper
* the output stage is split into parallel instances because the nfet_g5v0d10v5 model fails its check (negative pclm) for multi-finger devices wider than about 12 um
Xp2 stage_2 front VH VH sky130_fd_pr__pfet_g5v0d10v5 w=9 l=0.5 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xn2 stage_2 front VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xp3 stage_3 stage_2 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74
Xn3 stage_3 stage_2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xp4_1 OUT stage_3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=27 l=0.5 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
Xp4_2 OUT stage_3 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=27 l=0.5 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
Xn4_1 OUT stage_3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xn4_2 OUT stage_3 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends hsls_buffer
