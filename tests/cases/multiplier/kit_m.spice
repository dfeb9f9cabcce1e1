* Bench deck with m= on kit devices only, and m= on own cells only in comments (passes)
Vdd vdd 0 1.8
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
* xn_double n_d2 n_d3 0 0 nfet_mirror_interdigitated m=2
xn_dollar n_d2 n_d3 0 0 nfet_mirror_interdigitated $ m=2
xn_semicolon n_d4 n_d5 0 0 nfet_mirror_interdigitated ; m=2
xn_slashes n_d6 n_d7 0 0 nfet_mirror_interdigitated // m=2
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=4
XMK2 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 M = 2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XMD1_0_2 D1 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
+ m=1
.ends

.control
op
let m = 2
echo xn_eq m=2
.endc
.end
