* Cell whose body puts m=2 on an instance of another own cell (fails)
.subckt nfet_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends

.subckt nfet_mirror_two D0 D1 S B
xunit0 D0 D0 S B nfet_unit
xunit1 D1 D0 S B nfet_unit m=2
.ends
