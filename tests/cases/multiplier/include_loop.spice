* Bench deck that includes itself (fails)
.include include_loop.spice
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
