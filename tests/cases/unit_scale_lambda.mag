magic
tech sky130A
timestamp 1
<< nmos >>
rect -171 -49 171 18
<< metal1 >>
rect 0 0 100 50
<< end >>
