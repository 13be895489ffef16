hsls energy from VH, 8 input cycles at 5 MHz, CLK at 10 MHz
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vvdd vddl 0 {vdd}
Vvssh vssh 0 0
Vvh vh vssh {vh}
Vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 49.9n 100n)
Ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
* start-up strobes end at 705 ns and the next refresh is at 7.1 us, outside the window
Vin in_source 0 pulse(0 {vdd} 800n 0.1n 0.1n 99.9n 200n)

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.csparam vhigh={vh}
.control
set num_threads=1
save i(vvh) v(vh) v(vssh)
tran 20p 2.4u 0 1n
let power = -i(vvh)*(v(vh)-v(vssh))
meas tran drawn integ power from=790n to=2390n
let load = 8*1p*vhigh*vhigh
let uw_per_mhz = (drawn - load)/8*1e12
print uw_per_mhz
.endc
.end
