hsls model, core stages: gate edge to node D, to the latch node pulled up and to OUT
* the model bench writes the corner's header, the cells and the point's .param and .temp lines
* above this body; gate is each boosted gate's level and rise its 10 to 90% time, both taken from
* the pulse generator at the same point
.param vssh=0 iref=10u cload=1p
.param gate_set={1.65*vdd} rise_set=0.2n gate_reset={1.65*vdd} rise_reset=0.2n

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* bias from a diode on VDDL, IREF drawn out of it
Xref pb pb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref pb 0 {iref}

* gate edges of the bootstrap driver's height and rise, each pulse 5 ns and followed by 1.5 ns of
* replica; a reset at 2 ns starts from a known state, and the set at 60 ns and reset at 80 ns are
* measured so that each follows the other's pulse
.param set_ramp={rise_set/0.8} reset_ramp={rise_reset/0.8} gate={min(gate_set,gate_reset)} ramp={max(set_ramp,reset_ramp)}
Vsetg setg_source 0 pwl(0 0 20n 0 {20n+set_ramp} {gate_set} 25n {gate_set} {25n+set_ramp} 0
+ 60n 0 {60n+set_ramp} {gate_set} 65n {gate_set} {65n+set_ramp} 0)
Vrstg rstg_source 0 pwl(0 0 2n 0 {2n+reset_ramp} {gate_reset} 7n {gate_reset} {7n+reset_ramp} 0
+ 40n 0 {40n+reset_ramp} {gate_reset} 45n {gate_reset} {45n+reset_ramp} 0
+ 80n 0 {80n+reset_ramp} {gate_reset} 85n {gate_reset} {85n+reset_ramp} 0)
Vrepg repg_source 0 pwl(0 0 7.5n 0 {7.5n+ramp} {gate} 9n {gate} {9n+ramp} 0
+ 25.5n 0 {25.5n+ramp} {gate} 27n {gate} {27n+ramp} 0 45.5n 0 {45.5n+ramp} {gate} 47n {gate} {47n+ramp} 0
+ 65.5n 0 {65.5n+ramp} {gate} 67n {gate} {67n+ramp} 0 85.5n 0 {85.5n+ramp} {gate} 87n {gate} {87n+ramp} 0)
Rsetg setg_source setg 100
Rrstg rstg_source rstg 100
Rrepg repg_source repg 100
Csetg setg 0 5f
Crstg rstg 0 5f
Crepg repg 0 5f

Xcore vddl 0 vh vssh pb setg rstg repg q qb out hsls_core
Cload out vssh {cload}

* well junctions of the drawn floating well
Xdnw 0 vh sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw vssh vh sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8

.csparam half_set={gate_set/2} half_reset={gate_reset/2} d_level={vssh+vh-1} q_level={vssh+vh/2}
.csparam q_low={vssh+0.2*vh} q_high={vssh+0.8*vh} d_high={vssh+vh-0.8} d_low={vssh+vh-1.2}
.control
set num_threads=1
save v(setg) v(rstg) v(q) v(qb) v(out) v(xcore.ds) v(xcore.dr)
tran 10p 95n 0 20p
meas tran set_gate when v(setg)=$&half_set rise=1 from=55n
meas tran set_d when v(xcore.ds)=$&d_level fall=1 from=55n
meas tran set_q when v(q)=$&q_level rise=1 from=55n
meas tran set_q_low when v(q)=$&q_low rise=1 from=55n
meas tran set_q_high when v(q)=$&q_high rise=1 from=55n
meas tran reset_gate when v(rstg)=$&half_reset rise=1 from=75n
meas tran reset_d when v(xcore.dr)=$&d_level fall=1 from=75n
meas tran set_out when v(out)=$&q_level rise=1 from=55n
meas tran reset_q when v(qb)=$&q_level rise=1 from=75n
meas tran reset_q_low when v(qb)=$&q_low rise=1 from=75n
meas tran reset_q_high when v(qb)=$&q_high rise=1 from=75n
meas tran reset_out when v(out)=$&q_level fall=1 from=75n
meas tran set_d_high when v(xcore.ds)=$&d_high fall=1 from=55n
meas tran set_d_low when v(xcore.ds)=$&d_low fall=1 from=55n
meas tran reset_d_high when v(xcore.dr)=$&d_high fall=1 from=75n
meas tran reset_d_low when v(xcore.dr)=$&d_low fall=1 from=75n
let rise_d_slope = 0.4/(set_d_low - set_d_high)
let fall_d_slope = 0.4/(reset_d_low - reset_d_high)
let rise_sink = set_d - set_gate
let rise_flip = set_q - set_d
let rise_slope = set_q_high - set_q_low
let fall_sink = reset_d - reset_gate
let fall_flip = reset_q - reset_d
let fall_slope = reset_q_high - reset_q_low
let rise_buffer = set_out - set_q
let fall_buffer = reset_out - reset_q
print rise_sink rise_flip rise_slope rise_buffer fall_sink fall_flip fall_slope fall_buffer
print rise_d_slope fall_d_slope
.endc
.end
