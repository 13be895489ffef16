hsls start-up, VH ramp of 10 us with CLK held, then EN
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tstart=10n tramp=10u tclock={tstart+tramp+5n} tmax=4n
.include startup_enable.spice
.end
