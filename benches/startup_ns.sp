hsls start-up, VH ramp of 10 ns, then EN
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tstart=10n tramp=10n tclock=5n tmax=250p
.include startup_enable.spice
.end
