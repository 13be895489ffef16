hsls model, pulse generator stage: input edge to the boosted gate
* the model bench writes the corner's header, the cells and the point's .param and .temp lines
* above this body
.param vssh=0 iref=10u cload=1p dgl=0

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch, then a rise at 25 ns and a fall at 50 ns
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0)
Xin in_source 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
Iref iref 0 {iref}

Vdgl dgl 0 {dgl*vdd}
Xpulse vddl 0 in dgl 0 0 iref setg rstg repg hsls_pulsegen
Xcore vddl 0 vh vssh iref setg rstg repg q qb out hsls_core
Cload out vssh {cload}
Csetg setg 0 5f
Crstg rstg 0 5f
Crepg repg 0 5f

Xdnw 0 vh sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw vssh vh sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8

.csparam half_vdd={vdd/2} inverter_high={0.6*vdd} inverter_low={0.4*vdd} inverter_step={0.2*vdd}
.control
set num_threads=1
save v(in) v(setg) v(rstg) v(xpulse.in_b)
tran 10p 60n 0 20p
meas tran set_in when v(in)=$&half_vdd rise=1 from=20n
meas tran set_peak max v(setg) from=20n to=35n
meas tran reset_in when v(in)=$&half_vdd fall=1 from=45n
meas tran reset_peak max v(rstg) from=45n to=60n
let set_half = set_peak/2
let set_low = set_peak/10
let set_high = set_peak*0.9
let reset_half = reset_peak/2
let reset_low = reset_peak/10
let reset_high = reset_peak*0.9
meas tran set_gate when v(setg)=$&set_half rise=1 from=20n
meas tran set_gate_low when v(setg)=$&set_low rise=1 from=20n
meas tran set_gate_high when v(setg)=$&set_high rise=1 from=20n
meas tran reset_gate when v(rstg)=$&reset_half rise=1 from=45n
meas tran reset_gate_low when v(rstg)=$&reset_low rise=1 from=45n
meas tran reset_gate_high when v(rstg)=$&reset_high rise=1 from=45n
meas tran set_inverter_high when v(xpulse.in_b)=$&inverter_high fall=1 from=20n
meas tran set_inverter_low when v(xpulse.in_b)=$&inverter_low fall=1 from=20n
meas tran reset_inverter_low when v(xpulse.in_b)=$&inverter_low rise=1 from=45n
meas tran reset_inverter_high when v(xpulse.in_b)=$&inverter_high rise=1 from=45n
let rise_inverter_slope = inverter_step/(set_inverter_low - set_inverter_high)
let fall_inverter_slope = inverter_step/(reset_inverter_high - reset_inverter_low)
let rise_generator = set_gate - set_in
let rise_gate = set_peak
let rise_gate_rise = set_gate_high - set_gate_low
let fall_generator = reset_gate - reset_in
let fall_gate = reset_peak
let fall_gate_rise = reset_gate_high - reset_gate_low
print rise_generator rise_gate rise_gate_rise fall_generator fall_gate fall_gate_rise
print rise_inverter_slope fall_inverter_slope
.endc
.end
