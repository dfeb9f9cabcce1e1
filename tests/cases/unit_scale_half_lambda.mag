magic
tech sky130A
magscale 1 2
timestamp 1
<< nmos >>
rect -342 -98 342 36
<< metal1 >>
rect 0 0 200 100
<< end >>
