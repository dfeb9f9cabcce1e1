* Bench deck with an .include that names no file (fails as garbled)
.include
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
