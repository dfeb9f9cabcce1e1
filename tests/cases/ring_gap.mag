# The ring of ring_closed.mag with a 0.005 um gap in its top side (tests/test_prims.tcl).
magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 2000 100
rect 0 1100 1000 1200
rect 1001 1100 2000 1200
rect 0 100 100 1100
rect 1900 100 2000 1100
<< end >>
