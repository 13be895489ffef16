hsls function, whole circuit with the sequencer, CLK at 100 MHz
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* EN rises at 20 ns, the sequencer's second strobe follows the clock edge at 85 ns and the
* refresh every 640 ns after it; the races put an IN edge across the refresh and replica pulses of
* four refreshes in a row. The second pattern is placed so that its fourth rise is the first race,
* and one more rise after it leaves IN high for the second race.
.param first=120n strobe=85.05n
.param race1={strobe+640n+0.5n} race2={strobe+1280n+3n} race3={strobe+1920n+5.5n} race4={strobe+2560n+6.5n}
.param second={race1-150n} rearm={second+400n}
.param tend={race4+40n}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 pwl(0 0 520n 0 530n 5)
Vvh vh vssh {vh}
Vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
Ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
Vin in_source 0 pwl(0 0 {first+0n} 0 {first+0.1n} {vdd} {first+25n} {vdd} {first+25.1n} 0
+ {first+50n} 0 {first+50.1n} {vdd} {first+75n} {vdd} {first+75.1n} 0
+ {first+100n} 0 {first+100.1n} {vdd} {first+125n} {vdd} {first+125.1n} 0
+ {first+150n} 0 {first+150.1n} {vdd} {first+175n} {vdd} {first+175.1n} 0
+ {first+200n} 0 {first+200.1n} {vdd} {first+225n} {vdd} {first+225.1n} 0
+ {first+250n} 0 {first+250.1n} {vdd} {first+275n} {vdd} {first+275.1n} 0
+ {first+300n} 0 {first+300.1n} {vdd} {first+325n} {vdd} {first+325.1n} 0
+ {first+350n} 0 {first+350.1n} {vdd} {first+375n} {vdd} {first+375.1n} 0
+ {second+0n} 0 {second+0.1n} {vdd} {second+25n} {vdd} {second+25.1n} 0
+ {second+50n} 0 {second+50.1n} {vdd} {second+75n} {vdd} {second+75.1n} 0
+ {second+100n} 0 {second+100.1n} {vdd} {second+125n} {vdd} {second+125.1n} 0
+ {second+150n} 0 {second+150.1n} {vdd} {second+175n} {vdd} {second+175.1n} 0
+ {second+200n} 0 {second+200.1n} {vdd} {second+225n} {vdd} {second+225.1n} 0
+ {second+250n} 0 {second+250.1n} {vdd} {second+275n} {vdd} {second+275.1n} 0
+ {second+300n} 0 {second+300.1n} {vdd} {second+325n} {vdd} {second+325.1n} 0
+ {second+350n} 0 {second+350.1n} {vdd} {second+375n} {vdd} {second+375.1n} 0
+ {rearm} 0 {rearm+0.1n} {vdd} {race2} {vdd} {race2+0.1n} 0
+ {race3} 0 {race3+0.1n} {vdd} {race4} {vdd} {race4+0.1n} 0)

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend}
.control
set num_threads=1
save v(in) v(out) v(vssh)
tran 20p $&tstop 0 500p
let out = v(out)
let vssh = v(vssh)
let in = v(in)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata function.txt in out vssh
.endc
.end
