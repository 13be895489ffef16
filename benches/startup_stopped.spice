* orders that the datasheet rules out, printed only: VH ramps by {tramp} from {tstart} with EN
* already high and CLK stopped; IN stays low, and OUT is read {after} after VH is valid
.param tvalid={tstart+tramp} tend={tvalid+after}

Vvdd vddl 0 {vdd}
Vvssh vssh 0 0
Ven en_source 0 pwl(0 0 2n 0 2.1n {vdd})
Vin in_source 0 0

Vvh_stopped vh_stopped vssh pwl(0 0 {tstart} 0 {tvalid} {vh})
Vclk_stopped clk_stopped 0 0
Xstopped vddl vssh vh_stopped in_source en_source clk_stopped in_stopped en_stopped clk_stopped_in out_stopped hsls_fixture

.csparam tstop={tend} check={tend-1n} tmax={tmax} half_vh={vh/2}
.control
set num_threads=1
save v(out_stopped) v(vssh)
tran 50p $&tstop 0 $&tmax
meas tran stopped_out find v(out_stopped) at=$&check
let stopped_high = stopped_out gt half_vh
print stopped_high
.endc
