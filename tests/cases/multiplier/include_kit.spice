* Bench deck that includes a kit file, a kit library and a file of its own, m= only on kit devices (passes)
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.inc included_kit_m.spice $ the cell
xn_eq n_d0 n_d1 0 0 nfet_mirror_interdigitated
XMK1 k_d k_g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=4
