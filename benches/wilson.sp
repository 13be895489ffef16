hsls_sink Wilson loop, closed-loop transfer from the reference to the pulse current
.include ../cells/hsls_sink.spice
.include ../cells/hsls_vbias.spice
.include ../cells/hsls_vmid.spice
.include ../cells/hsls_mirror.spice
.include ../cells/hsls_latch.spice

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

* sink into the floating mirror and latch, as in the core
xdut vddl 0 pb g vb d hsls_sink
vout ds d 0
xmid vh 0 vm hsls_vmid
xmirror vh vm ds dr dx q sn qb rn hsls_mirror
xlatch vh 0 q qb sn rn hsls_latch

* wiring of the drawn core, each net's total from its extraction
cds ds 0 28f
cvb vb 0 119f
ca xdut.a 0 22f
cx xdut.x 0 11f
cm xdut.m 0 67f
cs xdut.s 0 35f
cc xdut.c 0 4f
cy xdut.y 0 16f
cz xdut.z 0 11f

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
