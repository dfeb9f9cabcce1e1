* X line with a quote left open (fails as garbled)
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated ad='int((nf+1)/2)
