hsls model, whole circuit: input edge to OUT
* the model bench writes the corner's header, the cells, the top level and the point's .param and
* .temp lines above this body; vssh, vssh_2 and vssh_3 are the three levels of VSSH compared
.param vssh=0 vssh_2=2.5 vssh_3=5

* VSSH steps at 0.5 V/ns, each step ending 10 ns ahead of the next measured edge
Vvdd vddl 0 {vdd}
Vvssh vssh 0 pwl(0 {vssh} 85n {vssh} 90n {vssh_2} 135n {vssh_2} 140n {vssh_3})
Vvh vh vssh {vh}

* a falling edge at 5 ns resets the latch and a rise at 25 ns fires the set side once, because the
* first set pulse after the operating point is about 0.2 ns faster. Then a fall and a rise 25 ns
* apart are measured at each level of VSSH, and a last fall at 190 ns ends the last rise's window,
* so that an OUT edge of the wrong direction still gives a delay.
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd}
+ 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 190n {vdd} 190.1n 0)
Ven en_source 0 0
Vclk clk_source 0 0

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam half_vdd={vdd/2} half_vh={vh/2}
.control
set num_threads=1
save v(in) v(out) v(vssh)
tran 20p 197n 0 50p
let out_level = v(out) - v(vssh)
* each OUT edge is the first of its direction after its own IN edge
meas tran fall_in_1 when v(in)=$&half_vdd fall=1 from=45n
meas tran fall_out_1 when out_level=$&half_vh fall=1 from=50n
meas tran rise_in_1 when v(in)=$&half_vdd rise=1 from=70n
meas tran rise_out_1 when out_level=$&half_vh rise=1 from=75n
meas tran fall_in_2 when v(in)=$&half_vdd fall=1 from=95n
meas tran fall_out_2 when out_level=$&half_vh fall=1 from=100n
meas tran rise_in_2 when v(in)=$&half_vdd rise=1 from=120n
meas tran rise_out_2 when out_level=$&half_vh rise=1 from=125n
meas tran fall_in_3 when v(in)=$&half_vdd fall=1 from=145n
meas tran fall_out_3 when out_level=$&half_vh fall=1 from=150n
meas tran rise_in_3 when v(in)=$&half_vdd rise=1 from=170n
meas tran rise_out_3 when out_level=$&half_vh rise=1 from=175n
let rise_whole_1 = rise_out_1 - rise_in_1
let fall_whole_1 = fall_out_1 - fall_in_1
let rise_whole_2 = rise_out_2 - rise_in_2
let fall_whole_2 = fall_out_2 - fall_in_2
let rise_whole_3 = rise_out_3 - rise_in_3
let fall_whole_3 = fall_out_3 - fall_in_3
print rise_whole_1 fall_whole_1 rise_whole_2 fall_whole_2 rise_whole_3 fall_whole_3
.endc
.end
