* Bench deck that includes a file under an unset variable (fails)
.include $KRAB_UNSET_FOLDER/kit_m.spice
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
