hsls start-up with EN high and CLK stopped through a VH ramp of 10 ns
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tstart=10n tramp=10n tmax=250p after=550n
.include startup_stopped.spice
.end
