* X line whose m= has no value (fails as garbled)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated m=
