* VSSH ramps of 5 V at {rate} V/ns, each held for 25 ns: IN held high through a rise and a fall,
* IN falling at VSSH 0 V, IN held low through a rise and a fall, then edges whose pulses land in the ramps
.param ramp={5n/rate} hold=25n
.param t1=60n t2={t1+ramp+hold} tf={t2+ramp+hold} t3={tf+hold} t4={t3+ramp+hold}
.param t5={t4+ramp+hold} t6={t5+ramp+hold} t7={t6+ramp+hold} t8={t7+ramp+hold} t9={t8+ramp+hold}
.param tend={t9+ramp+hold}

* each IN edge leads the middle of its ramp by lead, a little more than the delay from the IN source to
* the pulse gate's front at ss_cold (0.81 to 0.92 ns), so the pulse is on while VSSH moves at every rate
* and corner; above 2.5 V/ns the edge comes before the ramp starts
.param lead=1n inside={ramp/2-lead}

Vvdd vddl 0 {vdd}
Vvssh vssh_source 0 pwl(0 0 {t1} 0 {t1+ramp} 5 {t2} 5 {t2+ramp} 0 {t3} 0 {t3+ramp} 5 {t4} 5 {t4+ramp} 0
+ {t5} 0 {t5+ramp} 5 {t6} 5 {t6+ramp} 0 {t7} 0 {t7+ramp} 5 {t8} 5 {t8+ramp} 0 {t9} 0 {t9+ramp} 5)
Rvssh vssh_source vssh 0.5
Vvh vh vssh {vh}

Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} {tf} {vdd} {tf+0.1n} 0
+ {t5+inside} 0 {t5+inside+0.1n} {vdd} {t6+inside} {vdd} {t6+inside+0.1n} 0
+ {t8+inside} 0 {t8+inside+0.1n} {vdd} {t9+inside} {vdd} {t9+inside+0.1n} 0)
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

* gear, because with trapezoidal integration fast ramps and mismatch samples can stall the run
.option method=gear

.csparam tstop={tend}
.control
set num_threads=1
save v(in) v(out) v(vssh) v(vh) v(xbench.xdut.xcore.ds) v(xbench.xdut.xcore.dr) v(xbench.xdut.setg) v(xbench.xdut.rstg)
tran 20p $&tstop 0 250p

let out = v(out)
let vssh = v(vssh)
let in = v(in)
let vh = v(vh)
let ds = v(xbench.xdut.xcore.ds)
let dr = v(xbench.xdut.xcore.dr)
let setg = v(xbench.xdut.setg)
let rstg = v(xbench.xdut.rstg)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata slew.txt in out vssh vh ds dr setg rstg
.endc
