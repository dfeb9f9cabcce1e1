* Diode stand-ins for the SG13G2 pair bench's sweep

* Shared-source pair stand-in
* The linear stand-in of tests/cases/pair_bench_sg13g2_fixture.spice.
.subckt nfet_pair_abba D1 D2 G1 G2 S B
vsense D1 n1 0
r1 n1 S 20k
f2 D2 S vsense {kabba}
rg1 G1 D1 1g
rg2 G2 D2 1g
.ends nfet_pair_abba

* Ratio pair stand-in
* D1 is a diode of emission coefficient 2.236 and IS = 20 nA, 0.32 V at 5 uA, and D2 carries 8
* times its current. The bench ties G to D1.
.subckt nfet_pair_1_8 G D1 D2 S1 S2 B
vsense D1 n1 0
d1 n1 S1 d1_diode
f2 D2 S2 vsense 8
rg G D1 1g
rb B S1 1g
.model d1_diode D(IS=2e-8 N=2.236)
.ends nfet_pair_1_8
