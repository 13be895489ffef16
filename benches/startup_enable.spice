* VH ramps by {tramp} from {tstart}, CLK runs from {tclock}, EN rises after VH is valid, IN rises,
* then EN falls and rises again with IN high
.param tvalid={tstart+tramp} tend={tvalid+550n}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 0
Vvh vh vssh pwl(0 0 {tstart} 0 {tvalid} {vh})
Vclk clk_source 0 pulse(0 {vdd} {tclock} 0.1n 0.1n 4.9n 10n)
Ven en_source 0 pwl(0 0 {tvalid+50n} 0 {tvalid+50.1n} {vdd} {tvalid+350n} {vdd} {tvalid+350.1n} 0
+ {tvalid+400n} 0 {tvalid+400.1n} {vdd})
Vin in_source 0 pwl(0 0 {tvalid+250n} 0 {tvalid+250.1n} {vdd})

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam tstop={tend} tmax={tmax}
.control
set num_threads=1
save v(out) v(vssh) v(xbench.xdut.rfs) v(xbench.xdut.init)
tran 50p $&tstop 0 $&tmax
let out = v(out)
let vssh = v(vssh)
let rfs = v(xbench.xdut.rfs)
let init = v(xbench.xdut.init)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt out vssh rfs init
.endc
