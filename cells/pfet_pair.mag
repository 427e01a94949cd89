magic
tech sky130A
magscale 1 2
timestamp 1798147345
<< nwell >>
rect 0 0 1000 600
<< pmos >>
rect 150 160 250 360
rect 350 160 450 360
rect 550 160 650 360
rect 750 160 850 360
<< pdiff >>
rect 50 348 150 360
rect 50 172 83 348
rect 117 172 150 348
rect 50 160 150 172
rect 250 348 350 360
rect 250 172 283 348
rect 317 172 350 348
rect 250 160 350 172
rect 450 348 550 360
rect 450 172 483 348
rect 517 172 550 348
rect 450 160 550 172
rect 650 348 750 360
rect 650 172 683 348
rect 717 172 750 348
rect 650 160 750 172
rect 850 348 950 360
rect 850 172 883 348
rect 917 172 950 348
rect 850 160 950 172
<< pdiffc >>
rect 83 172 117 348
rect 283 172 317 348
rect 483 172 517 348
rect 683 172 717 348
rect 883 172 917 348
<< poly >>
rect 350 454 450 470
rect 350 420 383 454
rect 417 420 450 454
rect 150 360 250 386
rect 350 360 450 420
rect 550 454 650 470
rect 550 420 583 454
rect 617 420 650 454
rect 550 360 650 420
rect 750 360 850 386
rect 150 84 250 160
rect 350 134 450 160
rect 550 134 650 160
rect 150 50 183 84
rect 217 50 250 84
rect 150 34 250 50
rect 750 84 850 160
rect 750 50 783 84
rect 817 50 850 84
rect 750 34 850 50
<< polycont >>
rect 383 420 417 454
rect 583 420 617 454
rect 183 50 217 84
rect 783 50 817 84
<< locali >>
rect 383 454 417 472
rect 383 402 417 420
rect 583 454 617 472
rect 583 402 617 420
rect 83 348 117 364
rect 83 100 117 172
rect 283 348 317 364
rect 283 156 317 172
rect 483 348 517 364
rect 483 156 517 172
rect 683 348 717 364
rect 683 156 717 172
rect 883 348 917 364
rect 883 100 917 172
rect 83 84 917 100
rect 83 50 183 84
rect 217 50 783 84
rect 817 50 917 84
rect 83 34 917 50
<< viali >>
rect 383 420 417 454
rect 583 420 617 454
rect 83 172 117 348
rect 283 172 317 348
rect 483 172 517 348
rect 683 172 717 348
<< metal1 >>
rect 70 348 130 600
rect 70 172 83 348
rect 117 172 130 348
rect 70 160 130 172
rect 270 348 330 600
rect 370 454 430 600
rect 370 420 383 454
rect 417 420 430 454
rect 370 408 430 420
rect 270 172 283 348
rect 317 172 330 348
rect 270 160 330 172
rect 470 348 530 600
rect 570 454 630 600
rect 570 420 583 454
rect 617 420 630 454
rect 570 408 630 420
rect 470 172 483 348
rect 517 172 530 348
rect 470 160 530 172
rect 670 348 730 600
rect 670 172 683 348
rect 717 172 730 348
rect 670 160 730 172
<< labels >>
flabel nwell 20 20 20 20 0 FreeSans 0 0 0 0 b
flabel metal1 300 590 300 590 0 FreeSans 0 0 0 0 d1
port 1 nsew
flabel metal1 700 590 700 590 0 FreeSans 0 0 0 0 d2
port 2 nsew
flabel metal1 400 590 400 590 0 FreeSans 0 0 0 0 g1
port 3 nsew
flabel metal1 600 590 600 590 0 FreeSans 0 0 0 0 g2
port 4 nsew
flabel metal1 500 590 500 590 0 FreeSans 0 0 0 0 s
port 5 nsew
flabel metal1 100 590 100 590 0 FreeSans 0 0 0 0 b
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1000 600
<< end >>
