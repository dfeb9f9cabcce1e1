# A hand-written ring for the closed_ring check (tests/test_prims.tcl): metal1, outer box 0 0 10 6 um, width 0.5 um.
magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 2000 100
rect 0 1100 2000 1200
rect 0 100 100 1100
rect 1900 100 2000 1100
<< end >>
