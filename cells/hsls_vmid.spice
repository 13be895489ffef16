.subckt hsls_vmid VH VSSH VM

* capacitive divider
* twice the capacitance below VM as above it holds VM a third of the way up through every ramp
Xcap_upper VH VM sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcap_lower_1 VM VSSH sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcap_lower_2 VM VSSH sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* dc divider
* pmos diodes above VM and nmos diodes below it keep every body on its own rail and within rating;
* three over two of l=8 put VM at 0.32 to 0.33 of the supply at every corner and draw 44 nA at ff_hot
Xdiode_upper_1 upper_1 upper_1 VH VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode_upper_2 upper_2 upper_2 upper_1 VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode_upper_3 VM VM upper_2 VH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode_lower_1 VM VM lower_1 VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiode_lower_2 lower_1 lower_1 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hsls_vmid
