hsls delay, IN at 20 MHz into 1 pF, EN low
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vssh=0
.param cload=1p

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch, then 16 edges from 40 ns
Vpattern pattern 0 pulse(0 {vdd} 40n 0.1n 0.1n 24.9n 50n)
Vfirst in_source pattern pwl(0 {vdd} 5n {vdd} 5.1n 0)
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture cload={cload}

.control
set num_threads=1
save v(in) v(out) v(vssh)
tran 20p 438n 0 250p
let out = v(out)
let vssh = v(vssh)
let in = v(in)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata delay.txt in out vssh
.endc
.end
