magic
tech sky130A
timestamp 1798200925
<< nmos >>
rect 100 300 150 400
rect 100 0 150 100
<< ndiff >>
rect 0 375 100 400
rect 0 325 20 375
rect 70 325 100 375
rect 0 300 100 325
rect 150 375 250 400
rect 150 325 180 375
rect 230 325 250 375
rect 150 300 250 325
rect 0 75 100 100
rect 0 25 20 75
rect 70 25 100 75
rect 0 0 100 25
rect 150 75 250 100
rect 150 25 180 75
rect 230 25 250 75
rect 150 0 250 25
<< ndiffc >>
rect 20 325 70 375
rect 180 325 230 375
rect 20 25 70 75
rect 180 25 230 75
<< psubdiff >>
rect 400 -225 500 -200
rect 400 -275 425 -225
rect 475 -275 500 -225
rect 400 -300 500 -275
<< psubdiffcont >>
rect 425 -275 475 -225
<< poly >>
rect 90 540 160 560
rect 90 490 100 540
rect 150 490 160 540
rect 90 450 160 490
rect 100 400 150 450
rect 100 100 150 300
rect 100 -50 150 0
<< polycont >>
rect 100 490 150 540
<< viali >>
rect 100 490 150 540
rect 20 325 70 375
rect 180 325 230 375
rect 20 25 70 75
rect 180 25 230 75
rect 425 -275 475 -225
<< metal1 >>
rect 110 550 140 2500
rect 90 540 160 550
rect 90 490 100 540
rect 150 490 160 540
rect 90 480 160 490
rect 10 375 80 385
rect 10 365 20 375
rect -4000 335 20 365
rect 10 325 20 335
rect 70 325 80 375
rect 10 315 80 325
rect 170 375 240 385
rect 170 325 180 375
rect 230 365 240 375
rect 230 335 2200 365
rect 230 325 240 335
rect 170 315 240 325
rect 10 75 80 85
rect 10 65 20 75
rect -2000 35 20 65
rect 10 25 20 35
rect 70 25 80 75
rect 10 15 80 25
rect 170 75 240 85
rect 170 25 180 75
rect 230 65 240 75
rect 230 35 2200 65
rect 230 25 240 35
rect 170 15 240 25
rect 415 -225 485 -215
rect 415 -275 425 -225
rect 475 -275 485 -225
rect 415 -285 485 -275
rect 435 -2200 465 -285
<< labels >>
rlabel metal1 125 2490 125 2490 0 label0x
rlabel metal1 2190 50 2190 50 0 label1x
rlabel metal1 2190 350 2190 350 0 label2x
rlabel metal1 -1990 50 -1990 50 0 label3x
rlabel metal1 -3990 350 -3990 350 0 label4x
rlabel metal1 450 -2190 450 -2190 0 label5x
<< end >>
