.subckt hsls_mirror VH VM DS DR DX SP SN RP RN

* set side
* a unit of w=3 runs at about 1 V of overdrive at 100 uA, so D swings about 2 V
Xdiode_set DS DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_1 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_2 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_3 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_4 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_5 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_set_6 set_out DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpull_set set_pull DS VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* set cascodes
* the outputs' drains stay a threshold above VM, so D above VH on a falling ramp no longer spans
* the supply; one unit for each output unit keeps k above 5 at ss_cold
Xcasc_set_1 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_set_2 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_set_3 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_set_4 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_set_5 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_set_6 SP VM set_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_pull_set SN VM set_pull VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset side
Xdiode_reset DR DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_1 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_2 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_3 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_4 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_5 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xout_reset_6 reset_out DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpull_reset reset_pull DR VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset cascodes
Xcasc_reset_1 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_reset_2 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_reset_3 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_reset_4 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_reset_5 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_reset_6 RP VM reset_out VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcasc_pull_reset RN VM reset_pull VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica and common-mode clamps
Xdiode_replica DX DX VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xclamp_set DS DX VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xclamp_reset DR DX VH VH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* returns to VH
* a falling ramp leaves D and DX a junction drop above VH with the diodes off; l=15 takes 1 to 3 uA
* of a pulse and brings D from 0.75 V to 0.25 V above VH in 25 ns at ff_hot
Xreturn_set DS VM VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreturn_reset DR VM VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreturn_replica DX VM VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hsls_mirror
