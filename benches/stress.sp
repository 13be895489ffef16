hsls device stress through 2 V/ns ramps of VSSH
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramps of 2.5 ns: IN high through a rise and a fall, the first edge after each falling ramp,
* then edges just before and inside the ramps
.param ramp=2.5n
.param r1=30n f1=60n r2=110n f2=140n r3=190n f3=220n r4=250n f4=280n tend=310n

Vvdd vddl 0 {vdd}
Vvssh vssh_source 0 pwl(0 0 {r1} 0 {r1+ramp} 5 {f1} 5 {f1+ramp} 0 {r2} 0 {r2+ramp} 5 {f2} 5 {f2+ramp} 0
+ {r3} 0 {r3+ramp} 5 {f3} 5 {f3+ramp} 0 {r4} 0 {r4+ramp} 5 {f4} 5 {f4+ramp} 0)
Rvssh vssh_source vssh 0.5
Vvh vh vssh {vh}

Vin in_source 0 pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0 165n 0 165.1n {vdd}
+ {r3-0.5n} {vdd} {r3-0.4n} 0 {f3+0.5n} 0 {f3+0.6n} {vdd} {r4+0.5n} {vdd} {r4+0.6n} 0
+ {f4-0.5n} 0 {f4-0.4n} {vdd})
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

* gear, because trapezoidal steps let floating stack nodes ring past the rails
.option method=gear
.csparam tstop={tend}
.control
set num_threads=1
tran 10p $&tstop 0 100p
listing > stress_deck.txt
listing e > stress_listing.txt
set filetype=binary
write stress.raw
.endc
.end
