* Bench deck that reads a file of its own as a library, which the check does not read (fails)
.lib included_own_m2.spice tt
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
