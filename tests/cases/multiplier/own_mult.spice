* Instances of an own cell and of a kit device with mult=2 and no m= (fails on the own cell: mult= is a multiplier too)
xn_mult n_d0 n_d1 0 0 nfet_mirror_interdigitated mult=2
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
