hsls pulse current, the set and reset sinks with their bias, mirror and latch load
.include ../cells/hsls_pulsegen.spice
.include ../cells/hsls_vbias.spice
.include ../cells/hsls_vmid.spice
.include ../cells/hsls_sink.spice
.include ../cells/hsls_mirror.spice
.include ../cells/hsls_latch.spice
.include ../cells/hsls_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vssh=0

Vvdd vddl 0 {vdd}
* VSSH at its level for the pulses, then a 5 V excursion at 1 V/ns and back with IN low
Vvssh vssh 0 pwl(0 {vssh} 70n {vssh} 75n {5-vssh} 100n {5-vssh} 105n {vssh})
Vvh vh vssh {vh}
Iref pb 0 10u

* a set pulse at 10 ns and a reset pulse at 40 ns
Vin in_source 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Xin in_source 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
Xpulse vddl 0 in 0 0 0 pb setg rstg repg hsls_pulsegen

* sinks, the current at D read in series with each drain
Xbias vh 0 vb hsls_vbias
Xset vddl 0 pb setg vb ds_sink hsls_sink
Vds ds_sink ds 0
Xreset vddl 0 pb rstg vb dr_sink hsls_sink
Vdr dr_sink dr 0
Xreplica vddl 0 pb repg vb dx hsls_sink

Xmid vh vssh vm hsls_vmid
Xmirror vh vm ds dr dx q sn qb rn hsls_mirror
Xlatch vh vssh q qb sn rn hsls_latch
Xbuffer vh vssh q qb out hsls_buffer
Cload out vssh 1p

* gate wires of the top level
Csetg setg 0 5f
Crstg rstg 0 5f
Crepg repg 0 5f

* wiring of the drawn core, each net's total from its extraction
Cds ds 0 28f
Cdr dr 0 28f
Cdx dx 0 28f
Cvb vb 0 119f
Ctu xbias.tu 0 96f
Ctl xbias.tl 0 96f
Cset_a xset.a 0 22f
Cset_x xset.x 0 11f
Cset_m xset.m 0 67f
Cset_s xset.s 0 35f
Cset_c xset.c 0 4f
Cset_y xset.y 0 16f
Cset_z xset.z 0 11f
Cset_hold xset.hold 0 7f
Creset_a xreset.a 0 22f
Creset_x xreset.x 0 11f
Creset_m xreset.m 0 67f
Creset_s xreset.s 0 35f
Creset_c xreset.c 0 4f
Creset_y xreset.y 0 16f
Creset_z xreset.z 0 11f
Creset_hold xreset.hold 0 7f
Creplica_a xreplica.a 0 22f
Creplica_x xreplica.x 0 11f
Creplica_m xreplica.m 0 67f
Creplica_s xreplica.s 0 35f
Creplica_c xreplica.c 0 4f
Creplica_y xreplica.y 0 16f
Creplica_z xreplica.z 0 11f
Creplica_hold xreplica.hold 0 7f
Cvm vm vssh 194f
Cset_out xmirror.set_out vssh 23f
Creset_out xmirror.reset_out vssh 23f
Cset_pull xmirror.set_pull vssh 16f
Creset_pull xmirror.reset_pull vssh 16f
Csn sn vssh 12f
Crn rn vssh 12f
Cq q vssh 25f
Cqb qb vssh 25f

.csparam half_vdd={vdd/2} nominal={10*10u} d_low={vssh+vh-1}
.control
set num_threads=1
save v(setg) v(rstg) v(ds) v(dr) v(vh) v(vssh) v(vb) i(vds) i(vdr)
+ v(xset.s) v(xset.m) v(xset.c) v(xreset.s) v(xreset.m) v(xreset.c)
+ v(xbias.tu) v(xbias.tl)
+ @m.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xmirror.xclamp_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xmirror.xreturn_set.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xmirror.xclamp_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xmirror.xreturn_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xmirror.xreturn_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 135n 0 50p

let is_set = @m.xset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id]
let is_reset = @m.xreset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xreset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id]

* settled window, 60% to 95% of each pulse
meas tran set_on when v(setg)=$&half_vdd rise=1
meas tran set_off when v(setg)=$&half_vdd fall=1
meas tran reset_on when v(rstg)=$&half_vdd rise=1
meas tran reset_off when v(rstg)=$&half_vdd fall=1
let set_from = set_on + 0.6*(set_off - set_on)
let set_to = set_on + 0.95*(set_off - set_on)
let reset_from = reset_on + 0.6*(reset_off - reset_on)
let reset_to = reset_on + 0.95*(reset_off - reset_on)
meas tran is_set_mean avg is_set from=$&set_from to=$&set_to
meas tran is_reset_mean avg is_reset from=$&reset_from to=$&reset_to
let id_set = -i(vds)
let id_reset = -i(vdr)
meas tran id_set_mean avg id_set from=$&set_from to=$&set_to
meas tran id_reset_mean avg id_reset from=$&reset_from to=$&reset_to
let ratio_set = is_set_mean/nominal
let ratio_reset = is_reset_mean/nominal
let ratio_min = min(ratio_set, ratio_reset)
let ratio_max = max(ratio_set, ratio_reset)
let d_over_s_set = id_set_mean/is_set_mean
let d_over_s_reset = id_reset_mean/is_reset_mean
let pulse_set_ns = (set_off - set_on)*1e9
let pulse_reset_ns = (reset_off - reset_on)*1e9
print ratio_min
print ratio_max
print ratio_set
print ratio_reset
print d_over_s_set
print d_over_s_reset
print pulse_set_ns
print pulse_reset_ns

* device voltages while the pulse settles
let vds_q3 = v(xset.s) - v(xset.m)
let vds_switch = v(xset.c) - v(xset.s)
let vds_cascode = v(ds) - v(xset.c)
meas tran vds_q3_max max vds_q3 from=$&set_from to=$&set_to
meas tran vds_q3_min min vds_q3 from=$&set_from to=$&set_to
meas tran vds_q3_peak max vds_q3 from=$&set_on to=$&set_off
meas tran vds_switch_max max vds_switch from=$&set_on to=$&set_off
meas tran vds_cascode_max max vds_cascode from=$&set_on to=$&set_off

* boosted gate and the fall of D
meas tran gate_peak max v(setg) from=5n to=35n
meas tran d_fall when v(ds)=$&d_low fall=1
let d_fall_ns = (d_fall - set_on)*1e9
meas tran d_idle find v(ds) at=9n
meas tran d_settled find v(ds) at=$&set_to
let d_swing = d_idle - d_settled
print d_fall_ns
print d_swing

* diode currents with IN low through the excursion, and the drain junctions on D and DX,
* which are the emitter of the deep n-well's parasitic PNP
let diode_set = abs(@m.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[id])
let diode_reset = abs(@m.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[id])
let diode_replica = abs(@m.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran diode_set_peak max diode_set from=70n to=135n
meas tran diode_reset_peak max diode_reset from=70n to=135n
meas tran diode_replica_peak max diode_replica from=70n to=135n
let diode_ramp_ua = max(diode_set_peak, diode_reset_peak)*1e6
let replica_ramp_ua = diode_replica_peak*1e6
let junction_set = abs(@m.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xmirror.xclamp_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xmirror.xreturn_set.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let junction_reset = abs(@m.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xmirror.xclamp_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xmirror.xreturn_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let junction_replica = abs(@m.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xmirror.xreturn_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd])
meas tran junction_set_peak max junction_set from=70n to=135n
meas tran junction_reset_peak max junction_reset from=70n to=135n
meas tran junction_replica_peak max junction_replica from=70n to=135n
let junction_peak_ua = max(max(junction_set_peak, junction_reset_peak), junction_replica_peak)*1e6
print diode_ramp_ua
print replica_ramp_ua
print junction_peak_ua

* largest voltage on each divider capacitor
let c1 = v(vh) - v(xbias.tu)
let c2 = v(xbias.tu) - v(vb)
let c3 = v(vb) - v(xbias.tl)
let c4 = v(xbias.tl)
meas tran c1_max max c1
meas tran c2_max max c2
meas tran c3_max max c3
meas tran c4_max max c4
.endc
.end
