* Cells and instances included by include_own_m2.spice and lib_own.spice
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
xn_double n_d2 n_d3 0 0 nfet_mirror_interdigitated m=2

.subckt nfet_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
