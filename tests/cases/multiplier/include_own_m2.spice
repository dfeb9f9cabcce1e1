* Bench deck whose included file puts m=2 on an own cell, and mult=2 here on a cell that the included file defines (fails)
.include included_own_m2.spice
xunit_double u_d u_g 0 0 nfet_unit mult=2

.subckt nfet_mirror_interdigitated D0 D1 S B
XMD0_0_1 D0 D0 S B sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
.ends
