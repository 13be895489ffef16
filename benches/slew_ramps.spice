* VSSH ramps of 5 V at {rate} V/ns, each held for 25 ns: IN held high through a rise and a fall,
* IN falling at VSSH 0 V, IN held low through a rise and a fall, then edges inside the ramps
.param ramp={5n/rate} hold=25n
.param t1=60n t2={t1+ramp+hold} tf={t2+ramp+hold} t3={tf+hold} t4={t3+ramp+hold}
.param t5={t4+ramp+hold} t6={t5+ramp+hold} t7={t6+ramp+hold} t8={t7+ramp+hold} t9={t8+ramp+hold}
.param tend={t9+ramp+hold} inside={0.2*ramp}

Vvdd vddl 0 {vdd}
Vvssh vssh_source 0 pwl(0 0 {t1} 0 {t1+ramp} 5 {t2} 5 {t2+ramp} 0 {t3} 0 {t3+ramp} 5 {t4} 5 {t4+ramp} 0
+ {t5} 0 {t5+ramp} 5 {t6} 5 {t6+ramp} 0 {t7} 0 {t7+ramp} 5 {t8} 5 {t8+ramp} 0 {t9} 0 {t9+ramp} 5)
Rvssh vssh_source vssh 0.5
Vvh vh vssh {vh}

Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} {tf} {vdd} {tf+0.1n} 0
+ {t5+inside} 0 {t5+inside+0.1n} {vdd} {t6+inside} {vdd} {t6+inside+0.1n} 0
+ {t8+inside} 0 {t8+inside+0.1n} {vdd} {t9+inside} {vdd} {t9+inside+0.1n} 0)
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend} held1_from={t1} held1_to={tf-1n} held2_from={t3} held2_to={t5}
.control
set num_threads=1
save v(in) v(out) v(vssh) v(vh)
+ v(xbench.xdut.xcore.ds) v(xbench.xdut.xcore.dr) v(xbench.xdut.q) v(xbench.xdut.qb) v(xbench.xdut.xcore.vb)
+ v(xbench.xdut.xcore.xset.a) v(xbench.xdut.xcore.xset.m) v(xbench.xdut.xcore.xreset.a) v(xbench.xdut.xcore.xreset.m)
+ v(xbench.xdut.xcore.xbias.tu) v(xbench.xdut.xcore.xbias.tl)
+ @m.xbench.xdut.xcore.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbench.xdut.xcore.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbench.xdut.xcore.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbench.xdut.xcore.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xbench.xdut.xcore.xmirror.xclamp_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xbench.xdut.xcore.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xbench.xdut.xcore.xmirror.xclamp_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xbench.xdut.xcore.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd]
tran 20p $&tstop 0 250p

* diode currents while IN is held through the ramps, and the drain junctions of the mirror
let diode_set = abs(@m.xbench.xdut.xcore.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[id])
let diode_reset = abs(@m.xbench.xdut.xcore.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[id])
let diode_replica = abs(@m.xbench.xdut.xcore.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[id])
let junction_set = abs(@m.xbench.xdut.xcore.xmirror.xdiode_set.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xbench.xdut.xcore.xmirror.xclamp_set.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let junction_reset = abs(@m.xbench.xdut.xcore.xmirror.xdiode_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xbench.xdut.xcore.xmirror.xclamp_reset.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let junction_replica = abs(@m.xbench.xdut.xcore.xmirror.xdiode_replica.msky130_fd_pr__pfet_g5v0d10v5[ibd])
meas tran diode_set_held1 max diode_set from=$&held1_from to=$&held1_to
meas tran diode_set_held2 max diode_set from=$&held2_from to=$&held2_to
let diode_set_held_ua = max(diode_set_held1, diode_set_held2)*1e6
meas tran diode_reset_held1 max diode_reset from=$&held1_from to=$&held1_to
meas tran diode_reset_held2 max diode_reset from=$&held2_from to=$&held2_to
let diode_reset_held_ua = max(diode_reset_held1, diode_reset_held2)*1e6
meas tran diode_replica_held1 max diode_replica from=$&held1_from to=$&held1_to
meas tran diode_replica_held2 max diode_replica from=$&held2_from to=$&held2_to
let diode_replica_held_ua = max(diode_replica_held1, diode_replica_held2)*1e6
meas tran junction_set_peak max junction_set
meas tran junction_reset_peak max junction_reset
meas tran junction_replica_peak max junction_replica
let junction_peak_ua = max(max(junction_set_peak, junction_reset_peak), junction_replica_peak)*1e6
print diode_set_held_ua
print diode_reset_held_ua
print diode_replica_held_ua
print junction_peak_ua

* stress on Q3 of both sinks and on the mirror outputs
let q3_vgs = max(v(xbench.xdut.xcore.xset.a) - v(xbench.xdut.xcore.xset.m), v(xbench.xdut.xcore.xreset.a) - v(xbench.xdut.xcore.xreset.m))
let output_vgd = max(v(xbench.xdut.xcore.ds) - v(xbench.xdut.q), v(xbench.xdut.xcore.dr) - v(xbench.xdut.qb))
meas tran q3_vgs_peak max q3_vgs
meas tran output_vgd_peak max output_vgd

* divider capacitors
let c1 = v(vh) - v(xbench.xdut.xcore.xbias.tu)
let c2 = v(xbench.xdut.xcore.xbias.tu) - v(xbench.xdut.xcore.vb)
let c3 = v(xbench.xdut.xcore.vb) - v(xbench.xdut.xcore.xbias.tl)
let c4 = v(xbench.xdut.xcore.xbias.tl)
meas tran c1_max max c1
meas tran c2_max max c2
meas tran c3_max max c3
meas tran c4_max max c4

let out = v(out)
let vssh = v(vssh)
let in = v(in)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata slew.txt in out vssh
.endc
