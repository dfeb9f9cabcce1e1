* Stand-ins for the gallery's two mirrors, for the tests of the mirror bench (tests/test_mirror_bench.tcl).
* Ideal elements only, so that each output current is known exactly:
*   the diode D0 is 60 kOhm from S (0.6 V across it at 10 uA);
*   output k carries kn1, kp1 or kp2 times I(D0), plus gout (in S) times its drain voltage
*   beyond the diode's (more VDS, more current, as channel-length modulation gives).
* The parameters kn1 kp1 kp2 gout are set by each test case.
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
