magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
use unitcell  D0_0_1
timestamp 1
transform 1 0 1000 0 1 200
box -100 -50 100 50
use unitcell  D1_0_2
timestamp 1
box -100 -50 100 50
<< end >>
