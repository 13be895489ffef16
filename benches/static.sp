hsls static VH current, CLK stopped, IN low then high
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vssh=0

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}
Vclk clk_source 0 0
Ven en_source 0 0
Vin in_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 1.2u 0 1.2001u {vdd})

Xbench vddl vssh vh in_source en_source clk_source in en clk out hsls_fixture

.control
set num_threads=1
save i(vvh)
tran 100p 2.35u 0 5n
meas tran low_mean avg i(vvh) from=1.05u to=1.15u
meas tran high_mean avg i(vvh) from=2.25u to=2.35u
let ivh_low_ua = abs(low_mean)*1e6
let ivh_high_ua = abs(high_mean)*1e6
print ivh_low_ua ivh_high_ua
.endc
.end
