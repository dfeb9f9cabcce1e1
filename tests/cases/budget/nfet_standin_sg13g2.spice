* stand-in cell for the budget: one SG13G2 low-voltage nfet
.subckt nfet_standin d g s
xm1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends
