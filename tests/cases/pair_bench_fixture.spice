* Stand-ins for the gallery's pairs, for the tests of the pair bench (tests/test_pair_bench.tcl).
* Ideal elements only, so that each branch current is known exactly:
*   shared-source pairs: D1 is 20 kOhm from S; D2 carries kabba, kbaab or kwide times I(D1), so the
*   bench's tail 2 I splits as I(D1) = 2 I / (1 + k) and S sits 20 kOhm times I(D1) below vcm;
*   ratio pairs: the diode D1 is 60 kOhm from S1; D2 carries kr8 or kr50 times I(D1).
* The gates are tied by the bench (to vcm, or to D1): rg has no voltage across it there.
* The parameters kabba kbaab kwide kr8 kr50 are set by each test case.
.subckt nfet_pair_abba D1 D2 G1 G2 S B
vsense D1 n1 0
r1 n1 S 20k
f2 D2 S vsense {kabba}
rg1 G1 D1 1g
rg2 G2 D2 1g
.ends nfet_pair_abba

.subckt nfet_pair_abba_baab D1 D2 G1 G2 S B
vsense D1 n1 0
r1 n1 S 20k
f2 D2 S vsense {kbaab}
rg1 G1 D1 1g
rg2 G2 D2 1g
.ends nfet_pair_abba_baab

.subckt nfet_pair_wide_dummies2 D1 D2 G1 G2 S B
vsense D1 n1 0
r1 n1 S 20k
f2 D2 S vsense {kwide}
rg1 G1 D1 1g
rg2 G2 D2 1g
.ends nfet_pair_wide_dummies2

.subckt nfet_pair_1_8 G D1 D2 S1 S2 B
vsense D1 n1 0
r1 n1 S1 60k
f2 D2 S2 vsense {kr8}
rg G D1 1g
rb B S1 1g
.ends nfet_pair_1_8

.subckt pfet_lvt_pair_1_50_rows2 G D1 D2 S1 S2 B
r1 S1 n1 60k
vsense n1 D1 0
f2 S2 D2 vsense {kr50}
rg G D1 1g
rb B S1 1g
.ends pfet_lvt_pair_1_50_rows2
