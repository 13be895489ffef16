hsls core delay, gate 50% to the latch node pulled up and on to OUT, at half of VH
.include ../cells/hsls_core.spice

.param vssh=0 high={1.5*vdd} rsource=500

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* bias from a diode on VDDL, 10 uA drawn out of it
Xref pb pb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref pb 0 10u

* gate pulses through the driver's resistance: a reset at 2 ns to start from a known state, then
* set and reset in turn every 20 ns, each followed by 1.5 ns of replica; the last set and reset are
* measured, so that each one follows the other's pulse
Vsetg setg_source 0 pwl(0 0 20n 0 20.1n {high} 25n {high} 25.1n 0 60n 0 60.1n {high} 65n {high} 65.1n 0)
Vrstg rstg_source 0 pwl(0 0 2n 0 2.1n {high} 7n {high} 7.1n 0 40n 0 40.1n {high} 45n {high} 45.1n 0
+ 80n 0 80.1n {high} 85n {high} 85.1n 0)
Vrepg repg_source 0 pwl(0 0 7.1n 0 7.2n {high} 8.6n {high} 8.7n 0 25.1n 0 25.2n {high} 26.6n {high} 26.7n 0
+ 45.1n 0 45.2n {high} 46.6n {high} 46.7n 0 65.1n 0 65.2n {high} 66.6n {high} 66.7n 0
+ 85.1n 0 85.2n {high} 86.6n {high} 86.7n 0)
Rsetg setg_source setg {rsource}
Rrstg rstg_source rstg {rsource}
Rrepg repg_source repg {rsource}

Xcore vddl 0 vh vssh pb setg rstg repg q qb out hsls_core
Cload out vssh 1p

* well junctions of the drawn floating well: deep n-well to substrate, latch p-well to deep n-well
Xdnw 0 vh sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw vssh vh sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8

.csparam half_gate={high/2} half_vh={vssh + vh/2}
.control
set num_threads=1
save v(setg) v(rstg) v(q) v(qb) v(out)
tran 10p 95n 0 20p
meas tran set_at when v(setg)=$&half_gate rise=1 from=55n
meas tran q_at when v(q)=$&half_vh rise=1 from=55n
meas tran reset_at when v(rstg)=$&half_gate rise=1 from=75n
meas tran qb_at when v(qb)=$&half_vh rise=1 from=75n
meas tran out_rise_at when v(out)=$&half_vh rise=1 from=55n
meas tran out_fall_at when v(out)=$&half_vh fall=1 from=75n
let set_delay_ns = (q_at - set_at)*1e9
let reset_delay_ns = (qb_at - reset_at)*1e9
let delay_ns = max(set_delay_ns, reset_delay_ns)
let buffer_rise_ns = (out_rise_at - q_at)*1e9
let buffer_fall_ns = (out_fall_at - qb_at)*1e9
let buffer_delay_ns = max(buffer_rise_ns, buffer_fall_ns)
print set_delay_ns reset_delay_ns delay_ns buffer_rise_ns buffer_fall_ns buffer_delay_ns
.endc
.end
