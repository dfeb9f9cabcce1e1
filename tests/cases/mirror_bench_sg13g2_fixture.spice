* Stand-ins for the SG13G2 gallery's mirrors

* nfet 1:1 stand-in
* Ideal elements, so that each current is known exactly. D0 is 25 kOhm from S (0.25 V at 10 uA), and
* D1 carries kn1 times I(D0) plus gout times its drain voltage beyond the diode's, as channel-length
* modulation gives.
.subckt nfet_mirror_interdigitated D0 D1 S B
vsense D0 n0 0
r0 n0 S 25k
f1 D1 S vsense {kn1}
g1 D1 S D1 D0 {gout}
rb B S 1g
.ends nfet_mirror_interdigitated

* pfet 1:1:3 stand-in
* The same with D1 at kp1 and D2 at kp2 times I(D0), and D2's conductance 3 gout.
.subckt pfet_mirror_1_1_3 D0 D1 D2 S B
r0 S n0 25k
vsense n0 D0 0
f1 S D1 vsense {kp1}
g1 S D1 D0 D1 {gout}
f2 S D2 vsense {kp2}
g2 S D2 D0 D2 {3*gout}
rb B S 1g
.ends pfet_mirror_1_1_3
