magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 4260 2260
<< metal1 >>
rect 0 0 100 100
use unitcell  D0_0_1
timestamp 1
transform 1 0 1000 0 1 200
box -100 -50 100 50
use unitcell  D0_0_3
timestamp 1
transform -1 0 3000 0 1 200
box -100 -50 140 50
use unitcell  D1_0_2
timestamp 1
transform 0 -1 2000 1 0 600
box -100 -50 100 150
use unitcell  dummy_0_0
timestamp 1
transform 1 0 0 0 1 200
box -100 -50 100 50
<< end >>
