* nfet_pair_1_8, extracted by Magic
.subckt nfet_pair_1_8 G D1 D2 S1 S2 B
X0 D1__label1xt0 G__label0xt0 S1__label3xt0 B__label5xt1 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.5
X1 D2__label2xt0 G__label0xt1 S2__label4xt0 B__label5xt0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.5
C0 D1 D2 0.31192f
C1 D1 G 0.01594f
C2 S1 S2 0.31938f
C3 D2 S2 0.04628f
C4 S1 G 0.01594f
C5 S2 G 0.0168f
C6 D2 G 0.0168f
C7 S1 D1 0.04628f
R0 D1 D1__label1xt0 268.488
R1 S1 S1__label3xt0 268.697
R2 D2 D2__label2xt0 268.488
R3 S2 S2__label4xt0 277.029
R4 G G__label0xt1 310.603
R5 G__label0xt1 G__label0xt0 289.2
R6 B B__label5xt1 1400.2
R7 B__label5xt1 B__label5xt0 212.904
C8 D1 B 1.86821f
C9 S1 B 1.91222f
C10 D2 B 1.86943f
C11 S2 B 3.70258f
C12 G B 2.70602f
C13 G__label0xt1 B 0.01209f $ **FLOATING
C14 G__label0xt0 B 0.00525f $ **FLOATING
C15 S2__label4xt0 B 0.03448f $ **FLOATING
C16 D2__label2xt0 B 0.04633f $ **FLOATING
C17 S1__label3xt0 B 0.04649f $ **FLOATING
C18 D1__label1xt0 B 0.04623f $ **FLOATING
.ends
