* deglitch mode, off unless a run sets dgl to 1
.param dgl=0

.subckt hsls_fixture VDDL VSSH VH IN_SOURCE EN_SOURCE CLK_SOURCE IN EN CLK OUT cload=1p
* input drivers from the low-side logic
Xin IN_SOURCE 0 0 VDDL VDDL IN sky130_fd_sc_hd__buf_2
Xen EN_SOURCE 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
Xclk CLK_SOURCE 0 0 VDDL VDDL CLK sky130_fd_sc_hd__buf_2

* reference current drawn out of the pin
Iref IREF 0 10u

* deglitch mode pin at dgl times VDDL
Edgl DGL 0 VDDL 0 {dgl}

Xdut VDDL 0 VSSH VH IN DGL EN CLK IREF OUT hsls

* pre-driver load
Cload OUT VSSH {cload}

* well junctions of the floating core: deep n-well to substrate, p-well to deep n-well
Xdnw 0 VH sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw VSSH VH sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8
.ends
