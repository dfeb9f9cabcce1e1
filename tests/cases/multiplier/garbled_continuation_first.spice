* Continuation line with no line before it (fails as garbled)
+ m=2
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
