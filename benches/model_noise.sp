hsls model, noise at the switching nodes for the jitter estimate
* the model bench writes the corner's header, the cells and the point's .param and .temp lines
* above this body; set is 1 for the set path and 0 for the reset path
.param vssh=0 iref=10u gate={1.65*vdd} set=1

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* pulse generator with IN held at half of VDDL, where its input inverter switches
Vin in 0 dc {vdd/2} ac 1
Iref_generator iref_generator 0 {iref}
Xpulse vddl 0 in 0 0 0 iref_generator setg_generator rstg_generator repg_generator hsls_pulsegen
Csetg_generator setg_generator 0 5f
Crstg_generator rstg_generator 0 5f
Crepg_generator repg_generator 0 5f

* core with one gate held at its boosted level, so that the settled pulse flows through D
Xref pb pb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref pb 0 {iref}
Vsetg setg_source 0 dc {gate*set}
Vrstg rstg_source 0 dc {gate*(1-set)}
Rsetg setg_source setg 100
Rrstg rstg_source rstg 100
Rrepg repg 0 100
Xcore vddl 0 vh vssh pb setg rstg repg q qb out_core hsls_core
Cload_core out_core vssh 1p
.nodeset v(q)={vssh+vh*set} v(qb)={vssh+vh*(1-set)}

* the buffer's schematic with both latch nodes held at half of VH, where its sense inverters switch
Vq q_source vssh dc {vh/2}
Rq q_source q_buffer 100
Rqb q_source qb_buffer 100
Xbuffer vh vssh q_buffer qb_buffer out hsls_buffer
Cload out vssh 1p

Xdnw 0 vh sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw vssh vh sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8

* integrated from 100 kHz, the PWM carrier, since slower wander is not edge jitter
.control
set num_threads=1
noise v(xpulse.in_b) vin dec 10 1e5 1e10
let inverter_noise = onoise_total
print inverter_noise
noise v(xcore.ds,vh) vin dec 10 1e5 1e10
let set_d_noise = onoise_total
print set_d_noise
noise v(xcore.dr,vh) vin dec 10 1e5 1e10
let reset_d_noise = onoise_total
print reset_d_noise
noise v(xbuffer.q_n,vssh) vin dec 10 1e5 1e10
let sense_noise = onoise_total
print sense_noise
.endc
.end
