hsls device stress through 2 V/ns ramps of VSSH
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramps of 2.5 ns: IN high through a rise and a fall, the first edge after each falling ramp,
* then edges just before and inside the ramps
.param ramp=2.5n
.param r1=30n f1=60n r2=110n f2=140n r3=190n f3=220n r4=250n f4=280n tend=310n
.param i1=5n i2=85n i3=165n i4={r3-0.5n} i5={f3+0.5n} i6={r4+0.5n} i7={f4-0.5n}

Vvdd vddl 0 {vdd}
Vvssh vssh_source 0 pwl(0 0 {r1} 0 {r1+ramp} 5 {f1} 5 {f1+ramp} 0 {r2} 0 {r2+ramp} 5 {f2} 5 {f2+ramp} 0
+ {r3} 0 {r3+ramp} 5 {f3} 5 {f3+ramp} 0 {r4} 0 {r4+ramp} 5 {f4} 5 {f4+ramp} 0)
Rvssh vssh_source vssh 0.5
Vvh vh vssh {vh}

Vin in_source 0 pwl(0 0 {i1} 0 {i1+0.1n} {vdd} {i2} {vdd} {i2+0.1n} 0 {i3} 0 {i3+0.1n} {vdd}
+ {i4} {vdd} {i4+0.1n} 0 {i5} 0 {i5+0.1n} {vdd} {i6} {vdd} {i6+0.1n} 0 {i7} 0 {i7+0.1n} {vdd})
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

* breakpoints every {mark} from just before each IN edge until the replica pulse after it has ended
* (9.5 ns at ss_cold), and through the first {settle} after each corner of the VSSH ramps. The
* pulse generator's spikes are about 50 ps wide and read 15% low with only the coarse step.
.param mark=10p after=10.5n settle=0.5n
.subckt marker start=0 length=1n
Vmark mark 0 pulse(0 1 {start-2*mark} {mark} {mark} {mark} {4*mark} {length/(4*mark)})
Rmark mark 0 1k
.ends
Xmark_in1 marker start={i1} length={after}
Xmark_in2 marker start={i2} length={after}
Xmark_in3 marker start={i3} length={after}
Xmark_in4 marker start={i4} length={after}
Xmark_in5 marker start={i5} length={after}
Xmark_in6 marker start={i6} length={after}
Xmark_in7 marker start={i7} length={after}
Xmark_r1 marker start={r1} length={settle}
Xmark_r1_end marker start={r1+ramp} length={settle}
Xmark_f1 marker start={f1} length={settle}
Xmark_f1_end marker start={f1+ramp} length={settle}
Xmark_r2 marker start={r2} length={settle}
Xmark_r2_end marker start={r2+ramp} length={settle}
Xmark_f2 marker start={f2} length={settle}
Xmark_f2_end marker start={f2+ramp} length={settle}
Xmark_r3 marker start={r3} length={settle}
Xmark_r3_end marker start={r3+ramp} length={settle}
Xmark_f3 marker start={f3} length={settle}
Xmark_f3_end marker start={f3+ramp} length={settle}
Xmark_r4 marker start={r4} length={settle}
Xmark_r4_end marker start={r4+ramp} length={settle}
Xmark_f4 marker start={f4} length={settle}
Xmark_f4_end marker start={f4+ramp} length={settle}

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
