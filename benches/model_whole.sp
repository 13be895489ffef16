hsls model, whole circuit: input edge to OUT
* the model bench writes the corner's header, the cells, the top level and the point's .param and
* .temp lines above this body
.param vssh=0

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch, then two rises and two falls 25 ns apart, and a last rise
* that ends the second fall's window
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0
+ 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd})
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam half_vdd={vdd/2} half_vh={vssh+vh/2}
.control
set num_threads=1
save v(in) v(out)
tran 20p 140n 0 20p
* each OUT edge is the first of its direction after its own IN edge
meas tran rise_in_1 when v(in)=$&half_vdd rise=1 from=20n
meas tran rise_out_1 when v(out)=$&half_vh rise=1 from=25n
meas tran fall_in_1 when v(in)=$&half_vdd fall=1 from=45n
meas tran fall_out_1 when v(out)=$&half_vh fall=1 from=50n
meas tran rise_in_2 when v(in)=$&half_vdd rise=1 from=70n
meas tran rise_out_2 when v(out)=$&half_vh rise=1 from=75n
meas tran fall_in_2 when v(in)=$&half_vdd fall=1 from=95n
meas tran fall_out_2 when v(out)=$&half_vh fall=1 from=100n
let rise_whole = max(rise_out_1 - rise_in_1, rise_out_2 - rise_in_2)
let fall_whole = max(fall_out_1 - fall_in_1, fall_out_2 - fall_in_2)
print rise_whole fall_whole
.endc
.end
