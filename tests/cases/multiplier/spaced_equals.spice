* Instances of an own cell with spaces around the = of m=2 (fails)
xn_both n_d0 n_d1 0 0 nfet_mirror_interdigitated m = 2
xn_before n_d2 n_d3 0 0 nfet_mirror_interdigitated m =2
xn_after n_d4 n_d5 0 0 nfet_mirror_interdigitated m= 2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
