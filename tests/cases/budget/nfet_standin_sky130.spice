* stand-in cell for the budget: one SKY130 nfet (sizes in um, the kit's scale)
.subckt nfet_standin d g s
xm1 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
