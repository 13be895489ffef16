* orders that the datasheet rules out, printed only: VH ramps by {tramp} from {tstart} with EN
* already high and CLK of period {period} running; IN stays low, and {after} is chosen so that a
* refresh after VH is valid falls inside the run
.param tvalid={tstart+tramp} tend={tvalid+after}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 0
Ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
Vin in_source 0 0

Vvh_early vh_early vssh pwl(0 0 {tstart} 0 {tvalid} {vh})
Vclk_early clk_early 0 pulse(0 {vdd} 5n 0.1n 0.1n {period/2-0.1n} {period})

* breakpoints 0.2 to 2 ns after every clock edge bound the step while the flip-flops switch;
* with only the coarse step the counter lost a clock at ss and -40 C
Vmark mark 0 pulse(0 1 5.2n 0.3n 0.5n 1n {period/2})
Rmark mark 0 1k
Xearly vddl vssh vh_early in_source en_source clk_early in_early en_early clk_early_in out_early hsls_fixture

.csparam tstop={tend} check={tend-1n} tmax={tmax} valid={tvalid} half_vh={vh/2} half_vdd={vdd/2}
.control
set num_threads=1
save v(out_early) v(xearly.xdut.rfs) v(vssh)
tran 50p $&tstop 0 $&tmax
meas tran second_strobe when v(xearly.xdut.rfs)=$&half_vdd rise=2
meas tran last_refresh when v(xearly.xdut.rfs)=$&half_vdd rise=last
meas tran early_out find v(out_early) at=$&check
let second_strobe_ns = second_strobe*1e9
let early_refreshed = last_refresh gt valid
let early_wrong = early_out gt half_vh
print second_strobe_ns early_refreshed early_wrong
.endc
