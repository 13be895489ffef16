* VH ramps by {tramp} from {tstart}, CLK runs from {tclock}, EN rises after VH is valid, IN rises,
* then EN falls and rises again with IN high
.param tvalid={tstart+tramp} tend={tvalid+240n}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 0
Vvh vh vssh pwl(0 0 {tstart} 0 {tvalid} {vh})
Vclk clk_source 0 pulse(0 {vdd} {tclock} 0.1n 0.1n 4.9n 10n)
Ven en_source 0 pwl(0 0 {tvalid+30n} 0 {tvalid+30.1n} {vdd} {tvalid+140n} {vdd} {tvalid+140.1n} 0
+ {tvalid+160n} 0 {tvalid+160.1n} {vdd})
Vin in_source 0 pwl(0 0 {tvalid+120n} 0 {tvalid+120.1n} {vdd})

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend} tmax={tmax} powered={tvalid+20n}
.control
set num_threads=1
save v(out) v(vssh) v(xbench.xdut.rfs) v(xbench.xdut.init) v(xbench.xdut.q) v(xbench.xdut.qb)
tran 50p $&tstop 0 $&tmax

* state in which the latch powered up, before EN
let split = v(xbench.xdut.q) - v(xbench.xdut.qb)
meas tran powerup_split find split at=$&powered
let out = v(out)
let vssh = v(vssh)
let rfs = v(xbench.xdut.rfs)
let init = v(xbench.xdut.init)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt out vssh rfs init
.endc
