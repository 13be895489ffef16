* VSSH ramps of 5 V at {rate} V/ns, each held for 25 ns: IN held high through a rise and a fall,
* IN falling at VSSH 0 V, IN held low through a rise and a fall, then edges inside the ramps
.param ramp={5n/rate} hold=25n
.param t1=60n t2={t1+ramp+hold} tf={t2+ramp+hold} t3={tf+hold} t4={t3+ramp+hold}
.param t5={t4+ramp+hold} t6={t5+ramp+hold} t7={t6+ramp+hold} t8={t7+ramp+hold} t9={t8+ramp+hold}
.param tend={t9+ramp+hold} inside={0.2*ramp}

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

.csparam tstop={tend}
.control
set num_threads=1
save v(in) v(out) v(vssh) v(vh) v(xbench.xdut.xcore.ds) v(xbench.xdut.xcore.dr)
tran 20p $&tstop 0 250p

let out = v(out)
let vssh = v(vssh)
let in = v(in)
let vh = v(vh)
let ds = v(xbench.xdut.xcore.ds)
let dr = v(xbench.xdut.xcore.dr)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata slew.txt in out vssh vh ds dr
.endc
