* Stand-ins for the SG13G2 gallery's pairs

* Shared-source pair stand-in
* Ideal elements, so that each current is known exactly. D1 is 20 kOhm from S and D2 carries kabba
* times I(D1), so the tail 2 I splits as I(D1) = 2 I / (1 + kabba) and S sits 20 kOhm times I(D1)
* below vcm. The bench ties the gates to vcm, so rg1 and rg2 have no voltage across them.
.subckt nfet_pair_abba D1 D2 G1 G2 S B
vsense D1 n1 0
r1 n1 S 20k
f2 D2 S vsense {kabba}
rg1 G1 D1 1g
rg2 G2 D2 1g
.ends nfet_pair_abba

* Ratio pair stand-in
* The diode D1 is 50 kOhm from S1 and D2 carries kr8 times I(D1). The bench ties G to D1.
.subckt nfet_pair_1_8 G D1 D2 S1 S2 B
vsense D1 n1 0
r1 n1 S1 50k
f2 D2 S2 vsense {kr8}
rg G D1 1g
rb B S1 1g
.ends nfet_pair_1_8
