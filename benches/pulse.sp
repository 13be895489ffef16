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
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}
Iref pb 0 10u

* a set pulse at 10 ns and a reset pulse at 40 ns
Vin in_source 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
Xin in_source 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
Xpulse vddl 0 in 0 0 pb setg rstg repg hsls_pulsegen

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

* wires as in the core
Csetg setg 0 5f
Crstg rstg 0 5f
Crepg repg 0 5f
Cds ds 0 8f
Cdr dr 0 8f
Cdx dx 0 8f

.csparam half_vdd={vdd/2} nominal={10*10u} d_low={vssh+vh-1}
.control
set num_threads=1
save v(setg) v(rstg) v(ds) v(dr) v(vh) v(vssh) v(vb) i(vds) i(vdr)
+ v(xset.s) v(xset.m) v(xset.c) v(xreset.s) v(xreset.m) v(xreset.c)
+ v(xbias.tu) v(xbias.tl)
+ @m.xset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xreset.xq3_9.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 70n 0 50p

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
