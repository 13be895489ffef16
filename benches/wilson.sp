hsls_sink Wilson loop, closed-loop transfer from the reference to the pulse current
.include ../cells/hsls_sink.spice
.include ../cells/hsls_vbias.spice

* supplies
vddl vddl 0 {vdd}
vh vh 0 {vh}

* reference diode and cascode bias
xref pb pb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref pb 0 10u
xbias vh 0 vb hsls_vbias

* small signal on PB
* the 1 F coupling holds PB at the source, so the pole of the reference diode stays out of the transfer
vdrive drive 0 dc 0 ac 1
cdrive drive pb 1

* pulse gate held at the boosted level of the corner
vgate gate 0 {min(max(1.55*vdd, 2.4), 3.5)}
rgate gate g 100

* sink and its diode load
xdut vddl 0 pb g vb d hsls_sink
vout load d 0
xload load load vh vh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload load vh 0.15p

.control
set num_threads=1
ac dec 40 1meg 100g
let h = i(vout)/i(vout)[0]
let mag = abs(h)
meas ac peak_ratio max mag
meas ac bandwidth when mag=0.7071 fall=1
let peak_db = 20*log10(peak_ratio)
let f3db_ghz = bandwidth/1e9
let gain_ms = abs(i(vout)[0])*1e3
print peak_db f3db_ghz gain_ms
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wilson_ac.txt real(h) imag(h)
.endc
.end
