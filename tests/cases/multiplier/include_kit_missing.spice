* Bench deck that includes a kit file that does not exist (fails)
.include $PDK_ROOT/sky130A/libs.tech/combined/absent.spice
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
