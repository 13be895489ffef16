hsls start-up with EN high and CLK running through a VH ramp of 10 us
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tstart=10n tramp=10u tmax=4n period=160n after=1.5u
.include startup_early.spice
.end
