* Bench deck with m=2 on one instance of the own cell nfet_mirror_interdigitated (fails)
Vdd vdd 0 1.8
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
xn_double n_d2 n_d3 0 0 nfet_mirror_interdigitated m=2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XMD1_0_2 D1 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
.end
