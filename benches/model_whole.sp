hsls model, whole circuit: input edge to OUT
* the model bench writes the corner's header, the cells, the top level and the point's .param and
* .temp lines above this body
.param vssh=0

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch, then two rises and two falls 25 ns apart
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0
+ 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0)
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam half_vdd={vdd/2} half_vh={vssh+vh/2}
.control
set num_threads=1
save v(in) v(out)
tran 20p 120n 0 20p
meas tran rise_in_1 when v(in)=$&half_vdd rise=1 from=20n
meas tran rise_out_1 when v(out)=$&half_vh rise=1 from=20n
meas tran rise_in_2 when v(in)=$&half_vdd rise=2 from=20n
meas tran rise_out_2 when v(out)=$&half_vh rise=2 from=20n
meas tran fall_in_1 when v(in)=$&half_vdd fall=1 from=20n
meas tran fall_out_1 when v(out)=$&half_vh fall=1 from=20n
meas tran fall_in_2 when v(in)=$&half_vdd fall=2 from=20n
meas tran fall_out_2 when v(out)=$&half_vh fall=2 from=20n
let rise_whole = max(rise_out_1 - rise_in_1, rise_out_2 - rise_in_2)
let fall_whole = max(fall_out_1 - fall_in_1, fall_out_2 - fall_in_2)
print rise_whole fall_whole
.endc
.end
