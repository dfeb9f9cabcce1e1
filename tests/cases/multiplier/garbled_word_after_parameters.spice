* X line with a word after its parameters (fails as garbled)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated L=1 nfet_mirror_interdigitated
