* Bench deck that includes a file that does not exist (fails)
.include included_absent.spice
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
