# A hand-written ring for the closed_ring check (tests/test_prims.tcl): psubdiff, outer box 0 0 10 6 um, width 0.5 um, with a psubdiff piece inside the box 0.5 0.5 9.5 5.5 um.
magic
tech sky130A
magscale 1 2
timestamp 1
<< psubdiff >>
rect 0 0 2000 100
rect 0 1100 2000 1200
rect 0 100 100 1100
rect 1900 100 2000 1100
rect 800 400 1200 800
<< end >>
