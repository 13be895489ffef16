hsls short pulses, IN pulses of 0.3 to 3 ns high and low, EN low and CLK stopped
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vssh=0
.param w1=0.3n w2=0.5n w3=0.8n w4=1n w5=1.5n w6=2n w7=3n

* a pulse every 25 ns, so that each pulse and the replica pulse after it have ended, and the mirror
* nodes have recovered, before the next; at 16 ns a 1.5 ns low pulse at ss_cold, -40 C flipped the
* latch for 0.92 ns in place of 1.21 ns
.param gap=25n
.param h1=25n h2={h1+gap} h3={h2+gap} h4={h3+gap} h5={h4+gap} h6={h5+gap} h7={h6+gap}
.param rise={h7+gap}
.param l1={rise+gap} l2={l1+gap} l3={l2+gap} l4={l3+gap} l5={l4+gap} l6={l5+gap} l7={l6+gap}
.param tend={l7+gap}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch, high pulses from low, a rising edge, low pulses from high
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0
+ {h1} 0 {h1+0.1n} {vdd} {h1+w1} {vdd} {h1+w1+0.1n} 0
+ {h2} 0 {h2+0.1n} {vdd} {h2+w2} {vdd} {h2+w2+0.1n} 0
+ {h3} 0 {h3+0.1n} {vdd} {h3+w3} {vdd} {h3+w3+0.1n} 0
+ {h4} 0 {h4+0.1n} {vdd} {h4+w4} {vdd} {h4+w4+0.1n} 0
+ {h5} 0 {h5+0.1n} {vdd} {h5+w5} {vdd} {h5+w5+0.1n} 0
+ {h6} 0 {h6+0.1n} {vdd} {h6+w6} {vdd} {h6+w6+0.1n} 0
+ {h7} 0 {h7+0.1n} {vdd} {h7+w7} {vdd} {h7+w7+0.1n} 0
+ {rise} 0 {rise+0.1n} {vdd}
+ {l1} {vdd} {l1+0.1n} 0 {l1+w1} 0 {l1+w1+0.1n} {vdd}
+ {l2} {vdd} {l2+0.1n} 0 {l2+w2} 0 {l2+w2+0.1n} {vdd}
+ {l3} {vdd} {l3+0.1n} 0 {l3+w3} 0 {l3+w3+0.1n} {vdd}
+ {l4} {vdd} {l4+0.1n} 0 {l4+w4} 0 {l4+w4+0.1n} {vdd}
+ {l5} {vdd} {l5+0.1n} 0 {l5+w5} 0 {l5+w5+0.1n} {vdd}
+ {l6} {vdd} {l6+0.1n} 0 {l6+w6} 0 {l6+w6+0.1n} {vdd}
+ {l7} {vdd} {l7+0.1n} 0 {l7+w7} 0 {l7+w7+0.1n} {vdd})
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend}
.control
set num_threads=1
save v(in) v(out) v(vssh) v(xbench.xdut.q) v(xbench.xdut.qb)
* one step limit for the whole run, because ngspice has no way to coarsen it between the pulses
tran 10p $&tstop 0 50p

let in = v(in)
let out = v(out)
let vssh = v(vssh)
let q = v(xbench.xdut.q)
let qb = v(xbench.xdut.qb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses.txt in out vssh q qb
.endc
.end
