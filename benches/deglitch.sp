hsls deglitch, DGL high, IN pulses of 0.6 to 3.4 ns high and low, and glitches over two refreshes
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vssh=0 dgl=1
.param w1=0.6n w2=1n w3=1.3n w4=1.6n w5=1.9n w6=2.2n w7=2.6n w8=3.4n

* EN rises at 20 ns and again at 110 ns, and RFS rises after the clock edge 65 ns later; a 1 ns glitch
* starts 0.8 ns after that edge, with IN low at the first refresh and high at the second
.param refresh1=85n refresh2=175n glitch1={refresh1+0.8n} glitch2={refresh2+0.8n}

* pulses start 10 ns apart up to 1 ns, which the filter always rejects, and 20 ns apart from there on
.param short=10n gap=20n
.param l1=200n l2={l1+short} l3={l2+short} l4={l3+gap} l5={l4+gap}
+ l6={l5+gap} l7={l6+gap} l8={l7+gap}
.param fall={l8+gap}
.param h1={fall+gap} h2={h1+short} h3={h2+short} h4={h3+gap} h5={h4+gap}
+ h6={h5+gap} h7={h6+gap} h8={h7+gap}
.param tend={h8+gap}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* the clock stops after the second refresh, as the next one would come 640 ns later
Vclock clock 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
Vwindow window 0 pwl(0 1 190n 1 190.1n 0)
Bclk clk_source 0 v=v(clock)*v(window)
Ven en_source 0 pwl(0 0 20n 0 20.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd})

* a falling edge at 5 ns resets the latch, a high glitch, a rising edge at 104 ns, a low glitch, then
* low pulses from high, a falling edge and high pulses from low
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0
+ {glitch1} 0 {glitch1+0.1n} {vdd} {glitch1+1n} {vdd} {glitch1+1.1n} 0
+ 104n 0 104.1n {vdd}
+ {glitch2} {vdd} {glitch2+0.1n} 0 {glitch2+1n} 0 {glitch2+1.1n} {vdd}
+ {l1} {vdd} {l1+0.1n} 0 {l1+w1} 0 {l1+w1+0.1n} {vdd}
+ {l2} {vdd} {l2+0.1n} 0 {l2+w2} 0 {l2+w2+0.1n} {vdd}
+ {l3} {vdd} {l3+0.1n} 0 {l3+w3} 0 {l3+w3+0.1n} {vdd}
+ {l4} {vdd} {l4+0.1n} 0 {l4+w4} 0 {l4+w4+0.1n} {vdd}
+ {l5} {vdd} {l5+0.1n} 0 {l5+w5} 0 {l5+w5+0.1n} {vdd}
+ {l6} {vdd} {l6+0.1n} 0 {l6+w6} 0 {l6+w6+0.1n} {vdd}
+ {l7} {vdd} {l7+0.1n} 0 {l7+w7} 0 {l7+w7+0.1n} {vdd}
+ {l8} {vdd} {l8+0.1n} 0 {l8+w8} 0 {l8+w8+0.1n} {vdd}
+ {fall} {vdd} {fall+0.1n} 0
+ {h1} 0 {h1+0.1n} {vdd} {h1+w1} {vdd} {h1+w1+0.1n} 0
+ {h2} 0 {h2+0.1n} {vdd} {h2+w2} {vdd} {h2+w2+0.1n} 0
+ {h3} 0 {h3+0.1n} {vdd} {h3+w3} {vdd} {h3+w3+0.1n} 0
+ {h4} 0 {h4+0.1n} {vdd} {h4+w4} {vdd} {h4+w4+0.1n} 0
+ {h5} 0 {h5+0.1n} {vdd} {h5+w5} {vdd} {h5+w5+0.1n} 0
+ {h6} 0 {h6+0.1n} {vdd} {h6+w6} {vdd} {h6+w6+0.1n} 0
+ {h7} 0 {h7+0.1n} {vdd} {h7+w7} {vdd} {h7+w7+0.1n} 0
+ {h8} 0 {h8+0.1n} {vdd} {h8+w8} {vdd} {h8+w8+0.1n} 0)

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend}
.control
set num_threads=1
save v(in) v(out) v(vssh) v(xbench.xdut.rfs) v(xbench.xdut.init)
tran 10p $&tstop 0 250p
let in = v(in)
let out = v(out)
let vssh = v(vssh)
let rfs = v(xbench.xdut.rfs)
let init = v(xbench.xdut.init)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata deglitch.txt in out vssh rfs init
.endc
.end
