* Stand-ins for the gallery's mirrors, for the tests of the mirror bench (tests/test_mirror_bench.tcl).
* Ideal elements only, so that each output current is known exactly:
*   the diode D0 is 60 kOhm from S (0.6 V across it at 10 uA);
*   output k carries kn1, kp1 or kp2 times I(D0), plus gout (in S) times its drain voltage
*   beyond the diode's (more VDS, more current, as channel-length modulation gives).
* The parameters kn1 kp1 kp2 gout (and the factors of the other mirrors, below) are set by each test case.
.subckt nfet_mirror_interdigitated D0 D1 S B
vsense D0 n0 0
r0 n0 S 60k
f1 D1 S vsense {kn1}
g1 D1 S D1 D0 {gout}
rb B S 1g
.ends nfet_mirror_interdigitated

.subckt pfet_lvt_mirror_1_1_3 D0 D1 D2 S B
r0 S n0 60k
vsense n0 D0 0
f1 S D1 vsense {kp1}
g1 S D1 D0 D1 {gout}
f2 S D2 vsense {kp2}
g2 S D2 D0 D2 {3*gout}
rb B S 1g
.ends pfet_lvt_mirror_1_1_3

* The generators' other mirrors, equal-VDS copies only. Output k carries its own factor times I(D0):
* knmin1 (drawn 1), kn12_1 (2), knlvt1..3 (2, 3, 4), kphvt1 (1/2), kprows1 (1), kpmin1 (3).
.subckt nfet_mirror_1_1_min D0 D1 S B
vsense D0 n0 0
r0 n0 S 60k
f1 D1 S vsense {knmin1}
rb B S 1g
.ends nfet_mirror_1_1_min

.subckt nfet_mirror_1_2_dummies2 D0 D1 S B
vsense D0 n0 0
r0 n0 S 60k
f1 D1 S vsense {kn12_1}
rb B S 1g
.ends nfet_mirror_1_2_dummies2

* G is tied to D0 by the bench: rg has no voltage across it there
.subckt nfet_lvt_mirror_1_2_3_4_gate G D0 D1 D2 D3 S B
vsense D0 n0 0
r0 n0 S 60k
rg G D0 1g
f1 D1 S vsense {knlvt1}
f2 D2 S vsense {knlvt2}
f3 D3 S vsense {knlvt3}
rb B S 1g
.ends nfet_lvt_mirror_1_2_3_4_gate

.subckt pfet_hvt_mirror_2_1_centroid D0 D1 S B
r0 S n0 60k
vsense n0 D0 0
f1 S D1 vsense {kphvt1}
rb B S 1g
.ends pfet_hvt_mirror_2_1_centroid

.subckt pfet_mirror_rows2_ring_min D0 D1 S B
r0 S n0 60k
vsense n0 D0 0
f1 S D1 vsense {kprows1}
rb B S 1g
.ends pfet_mirror_rows2_ring_min

.subckt pfet_lvt_mirror_1_3_min D0 D1 S B
r0 S n0 60k
vsense n0 D0 0
f1 S D1 vsense {kpmin1}
rb B S 1g
.ends pfet_lvt_mirror_1_3_min
