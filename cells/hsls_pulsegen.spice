.subckt hsls_pulsegen VDDL VSS IN DGL RFS INIT PB SETG RSTG REPG

* reference diode
* w=4 l=2 as in the sink and delay sources, so PB copies IREF at unity
Xref_diode PB PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* deglitch mode
* 0.5/1, the cell's smallest inverter, as DGL is a static mode pin and glitch_b is the only load that the
* filter adds to IN
Xinv_dgl_n dgl_b DGL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_dgl_p dgl_b DGL VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_glitch_b_n glitch_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_glitch_b_p glitch_b IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_glitch_n glitch glitch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_glitch_p glitch glitch_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high width delay
* The source is never switched off in this mode, and the reset device sinks its 10 uA while IN is low. A
* source switched at its drain dumped its drain charge into the plate, which spread the width over the
* corners about twice as far.
Xdelay_high_source source_high PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_high_enable ramp_high dgl_b source_high VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um empties the plate within 50 ps, so a train of glitches cannot add up
Xdelay_high_n ramp_high glitch_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_high_off ramp_high dgl_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 10 uA into this plate and its devices reaches the sense trip in about 1.5 ns, so pulses shorter than
* 1.3 to 1.7 ns over the corners are rejected
Xdelay_high_cap ramp_high VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
Xinv_high_b_n high_b ramp_high VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_high_b_p high_b ramp_high VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_high_n high high_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_high_p high high_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low width delay
Xdelay_low_source source_low PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_low_enable ramp_low dgl_b source_low VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_low_n ramp_low glitch VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_low_off ramp_low dgl_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* smaller than the high plate, because the core lengthens a high pulse by about 0.2 ns more than a low one
Xdelay_low_cap ramp_low VSS sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
Xinv_low_b_n low_b ramp_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_low_b_p low_b ramp_low VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filtered input
* Each side has three inverters and a latch device between IN and held_b, so the two paths match. The set
* and clear devices are sized to overpower the 0.42/1 keeper at any corner.
Xset_held held_b high VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclear_held held_b low_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_held_n held held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_held_p held held_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_held_n held_b held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_held_p held_b held VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_filtered_n filtered held_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_filtered_p filtered held_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input selection
* a pass gate costs less delay than a gate; at 2/4 it adds as much load on IN as it saves in resistance
Xpass_in_n in_sel dgl_b IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpass_in_p in_sel DGL IN VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpass_filtered_n in_sel DGL filtered VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_filtered_p in_sel dgl_b filtered VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverters
Xinv_in_n in_b in_sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xinv_in_p in_b in_sel VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xinv_rfs_n rfs_b RFS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_rfs_p rfs_b RFS VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_init_n init_b INIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_init_p init_b INIT VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rise delay
Xdelay_rise_source source_rise PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_rise_p ramp_rise in_b source_rise VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_rise_n ramp_rise in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA from PB into this plate gives tau of about 5 ns
Xdelay_rise_cap ramp_rise VSS sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
* the sense inverters are 1/2 so that the NOR gate they drive cannot kick them past the rails
Xinv_early_rise_n early_rise ramp_rise VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_early_rise_p early_rise ramp_rise VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fall delay
Xdelay_fall_source source_fall PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_fall_p ramp_fall in_sel source_fall VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_fall_n ramp_fall in_sel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_fall_cap ramp_fall VSS sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
Xinv_early_fall_n early_fall ramp_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_early_fall_p early_fall ramp_fall VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_fall_done_n fall_done early_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_fall_done_p fall_done early_fall VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe delay
Xdelay_strobe_source source_strobe PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_strobe_p ramp_strobe rfs_b source_strobe VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_strobe_n ramp_strobe rfs_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_strobe_cap ramp_strobe VSS sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
Xinv_early_strobe_n early_strobe ramp_strobe VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_early_strobe_p early_strobe ramp_strobe VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh strobe
* every inner stack node has a keeper for each input below it, so no inner node floats when an input falls.
* Each stack has the input that normally rises last at its output end, where its edge cannot lift a kept node.
* Where the complement of that input is at hand, the keeper is a follower gated by it, so an NMOS stack node
* rests a threshold below VDDL and a PMOS stack node a threshold above VSS. A node kept at the rail was kicked
* 0.18 V past it by the gates around it at ss_cold.
Xnand_strobe_n2 strobe_b RFS strobe_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_n1 strobe_n1 early_strobe VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_p2 strobe_b RFS VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_p1 strobe_b early_strobe VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_keep1 VDDL ramp_strobe strobe_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_strobe_n strobe strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_strobe_p strobe strobe_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor_strobe_set_p2 strobe_set strobe_b strobe_set_p1 VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_strobe_set_p1 strobe_set_p1 INIT VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_strobe_set_n2 strobe_set strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_strobe_set_n1 strobe_set INIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_strobe_set_keep1 VSS init_b strobe_set_p1 VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnand_reset_ok_n2 strobe_reset_ok in_sel reset_ok_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_reset_ok_n1 reset_ok_n1 init_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_reset_ok_p2 strobe_reset_ok in_sel VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_reset_ok_p1 strobe_reset_ok init_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_reset_ok_keep1 VDDL INIT reset_ok_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* set_b ends a start-up reset strobe as soon as IN rises, so the newer edge wins
Xnand_strobe_reset_n3 strobe_reset_b strobe strobe_reset_n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_n2 strobe_reset_n2 strobe_reset_ok strobe_reset_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_n1 strobe_reset_n1 set_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_p3 strobe_reset_b strobe VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_p2 strobe_reset_b strobe_reset_ok VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_p1 strobe_reset_b set_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the keeper is gated by the true complement of strobe_reset_ok, because IN alone would hold it on against
* the stack below it for as long as INIT is high with IN high
* 0.5/1, the cell's smallest inverter, as it drives only the keeper's gate
Xinv_reset_ok_n reset_ok_b strobe_reset_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_reset_ok_p reset_ok_b strobe_reset_ok VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_strobe_reset_keep22 VDDL reset_ok_b strobe_reset_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnand_strobe_reset_keep21 VDDL setg_on strobe_reset_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnand_strobe_reset_keep11 VDDL setg_on strobe_reset_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_strobe_reset_n strobe_reset strobe_reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_strobe_reset_p strobe_reset strobe_reset_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set request
Xnor_set_window_p2 set_window_b early_rise set_window_p1 VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_set_window_p1 set_window_p1 strobe_set VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_set_window_n2 set_window_b early_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_set_window_n1 set_window_b strobe_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_set_window_keep1 set_window_p1 strobe_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_set_window_n set_window set_window_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_set_window_p set_window set_window_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_set_n2 set_b in_sel set_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_set_n1 set_n1 set_window VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_set_p2 set_b in_sel VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_set_p1 set_b set_window VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_set_keep1 VDDL set_window_b set_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* reset request
Xnor_fall_p2 fall_pulse in_sel fall_p1 VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_fall_p1 fall_p1 fall_done VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_fall_n2 fall_pulse in_sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_fall_n1 fall_pulse fall_done VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_fall_keep1 VSS early_fall fall_p1 VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnor_reset_p2 reset_b fall_pulse reset_p1 VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_reset_p1 reset_p1 strobe_reset VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_reset_n2 reset_b fall_pulse VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_reset_n1 reset_b strobe_reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_reset_keep1 VSS strobe_reset_b reset_p1 VDDL sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* replica request
Xnand_request_n2 request set_b request_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_request_n1 request_n1 reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_request_p2 request set_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_request_p1 request reset_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_request_keep1 VDDL rstg_on request_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_request_n request_b request VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_request_p request_b request VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor_busy_p2 busy_b setg_active busy_p1 VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_busy_p1 busy_p1 rstg_active VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_busy_n2 busy_b setg_active VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_busy_n1 busy_b rstg_active VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_busy_keep1 busy_p1 rstg_active VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_busy_n busy busy_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_busy_p busy busy_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica delay
Xdelay_replica_source source_replica PB VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdelay_replica_p ramp_replica busy source_replica VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_replica_n ramp_replica busy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.28 of the pulse plate for the 1.5 ns replica
Xdelay_replica_cap ramp_replica VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
Xinv_early_replica_n early_replica ramp_replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_early_replica_p early_replica ramp_replica VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnand_replica_n3 replica_b busy_b replica_n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_n2 replica_n2 request_b replica_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_n1 replica_n1 early_replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_p3 replica_b busy_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_p2 replica_b request_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_p1 replica_b early_replica VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand_replica_keep22 VDDL request replica_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnand_replica_keep21 VDDL ramp_replica replica_n2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xnand_replica_keep11 VDDL ramp_replica replica_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* SETG bootstrap
Xinv_setg_on_n setg_on set_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_setg_on_p setg_on set_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, for slow edges into the lag pair, whose output a fast edge kicked 0.16 V past VDDL
Xinv_setg_on_b_n setg_on_b setg_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_setg_on_b_p setg_on_b setg_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the lag pair holds the bottom plate until the switch has closed, or the precharge switch drains the boost
Xinv_setg_lag_n setg_lag setg_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_setg_lag_p setg_lag setg_on_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinv_setg_lag_b_n setg_lag_b setg_lag VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_setg_lag_b_p setg_lag_b setg_lag VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half width for slower plate edges, which kicked bottom_b 0.15 V past VDDL
Xinv_setg_bottom_n setg_bottom setg_lag_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_setg_bottom_p setg_bottom setg_lag_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_setg_bottom_b_n setg_bottom_b setg_bottom VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_setg_bottom_b_p setg_bottom_b setg_bottom VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* setg_active rises with set_b and falls only after the bottom plate has fallen, so the gate charge goes back
* to the capacitor
Xnand_setg_active_n2 setg_active setg_bottom_b setg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_setg_active_n1 setg_active_n1 set_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_setg_active_p2 setg_active setg_bottom_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_setg_active_p1 setg_active set_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_setg_active_keep1 VDDL setg_on setg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* thick oxide, because the plates kick the switch gate about 0.2 V past the rails
Xinv_setg_off_n setg_off setg_active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_setg_off_p setg_off setg_active VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the plate size sets the boost ratio, 2.4 V at VDDL 1.62 V and below 3.5 V at 1.98 V
Xboost_setg_cap setg_top setg_bottom sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
* the precharge switch is gated by the output, so it conducts only while the gate is low
Xprecharge_setg VDDL SETG setg_top setg_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_setg SETG setg_off setg_top setg_top sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpull_setg SETG setg_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RSTG bootstrap
Xinv_rstg_on_n rstg_on reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_rstg_on_p rstg_on reset_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, for slow edges into the lag pair, whose output a fast edge kicked 0.16 V past VDDL
Xinv_rstg_on_b_n rstg_on_b rstg_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_rstg_on_b_p rstg_on_b rstg_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_rstg_lag_n rstg_lag rstg_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_rstg_lag_p rstg_lag rstg_on_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinv_rstg_lag_b_n rstg_lag_b rstg_lag VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_rstg_lag_b_p rstg_lag_b rstg_lag VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half width for slower plate edges, which kicked bottom_b 0.15 V past VDDL
Xinv_rstg_bottom_n rstg_bottom rstg_lag_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_rstg_bottom_p rstg_bottom rstg_lag_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_rstg_bottom_b_n rstg_bottom_b rstg_bottom VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_rstg_bottom_b_p rstg_bottom_b rstg_bottom VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnand_rstg_active_n2 rstg_active rstg_bottom_b rstg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_rstg_active_n1 rstg_active_n1 reset_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_rstg_active_p2 rstg_active rstg_bottom_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_rstg_active_p1 rstg_active reset_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_rstg_active_keep1 VDDL rstg_on rstg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_rstg_off_n rstg_off rstg_active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_rstg_off_p rstg_off rstg_active VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xboost_rstg_cap rstg_top rstg_bottom sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
Xprecharge_rstg VDDL RSTG rstg_top rstg_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_rstg RSTG rstg_off rstg_top rstg_top sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpull_rstg RSTG rstg_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* REPG bootstrap
Xinv_repg_on_n repg_on replica_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_repg_on_p repg_on replica_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, for slow edges into the lag pair, whose output a fast edge kicked 0.16 V past VDDL
Xinv_repg_on_b_n repg_on_b repg_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinv_repg_on_b_p repg_on_b repg_on VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_repg_lag_n repg_lag repg_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_repg_lag_p repg_lag repg_on_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinv_repg_lag_b_n repg_lag_b repg_lag VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_repg_lag_b_p repg_lag_b repg_lag VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half width for slower plate edges, which kicked bottom_b 0.15 V past VDDL
Xinv_repg_bottom_n repg_bottom repg_lag_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv_repg_bottom_p repg_bottom repg_lag_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_repg_bottom_b_n repg_bottom_b repg_bottom VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_repg_bottom_b_p repg_bottom_b repg_bottom VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnand_repg_active_n2 repg_active repg_bottom_b repg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_repg_active_n1 repg_active_n1 replica_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnand_repg_active_p2 repg_active repg_bottom_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_repg_active_p1 repg_active replica_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnand_repg_active_keep1 VDDL repg_on repg_active_n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xinv_repg_off_n repg_off repg_active VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv_repg_off_p repg_off repg_active VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xboost_repg_cap repg_top repg_bottom sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
Xprecharge_repg VDDL REPG repg_top repg_top sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_repg REPG repg_off repg_top repg_top sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpull_repg REPG repg_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* a new request pulls REPG down at once, ahead of its own driver
Xcancel_repg REPG request_hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a strong copy of request for the thick-oxide cancel gate, because the fall of REPG couples into it
Xinv_request_hv_n request_hv request_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xinv_request_hv_p request_hv request_b VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load
Csetg_top setg_top VSS 2f
Crstg_top rstg_top VSS 2f
Crepg_top repg_top VSS 2f
Cset_b set_b VSS 2f
Creset_b reset_b VSS 2f
Creplica_b replica_b VSS 2f
Cpb PB VSS 2f
.ends
