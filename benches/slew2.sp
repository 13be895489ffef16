hsls slew immunity, VSSH at 2 V/ns
.include ../cells/hsls.spice
.include hsls_fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param rate=2
.include slew_ramps.spice
.end
