magic
tech sky130A
magscale 1 2
timestamp 1798147344
<< pwell >>
rect 0 0 1000 800
<< nmos >>
rect 150 160 250 560
rect 350 160 450 560
rect 550 160 650 560
rect 750 160 850 560
<< ndiff >>
rect 50 548 150 560
rect 50 172 83 548
rect 117 172 150 548
rect 50 160 150 172
rect 250 548 350 560
rect 250 172 283 548
rect 317 172 350 548
rect 250 160 350 172
rect 450 548 550 560
rect 450 172 483 548
rect 517 172 550 548
rect 450 160 550 172
rect 650 548 750 560
rect 650 172 683 548
rect 717 172 750 548
rect 650 160 750 172
rect 850 548 950 560
rect 850 172 883 548
rect 917 172 950 548
rect 850 160 950 172
<< ndiffc >>
rect 83 172 117 548
rect 283 172 317 548
rect 483 172 517 548
rect 683 172 717 548
rect 883 172 917 548
<< poly >>
rect 350 654 450 670
rect 350 620 383 654
rect 417 620 450 654
rect 150 560 250 586
rect 350 560 450 620
rect 550 654 650 670
rect 550 620 583 654
rect 617 620 650 654
rect 550 560 650 620
rect 750 560 850 586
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
rect 383 620 417 654
rect 583 620 617 654
rect 183 50 217 84
rect 783 50 817 84
<< locali >>
rect 383 654 417 672
rect 383 602 417 620
rect 583 654 617 672
rect 583 602 617 620
rect 83 548 117 564
rect 83 100 117 172
rect 283 548 317 564
rect 283 156 317 172
rect 483 548 517 564
rect 483 156 517 172
rect 683 548 717 564
rect 683 156 717 172
rect 883 548 917 564
rect 883 100 917 172
rect 83 84 917 100
rect 83 50 183 84
rect 217 50 783 84
rect 817 50 917 84
rect 83 34 917 50
<< viali >>
rect 383 620 417 654
rect 583 620 617 654
rect 83 172 117 548
rect 283 172 317 548
rect 483 172 517 548
rect 683 172 717 548
<< metal1 >>
rect 70 548 130 800
rect 70 172 83 548
rect 117 172 130 548
rect 70 160 130 172
rect 270 548 330 800
rect 370 654 430 800
rect 370 620 383 654
rect 417 620 430 654
rect 370 608 430 620
rect 270 172 283 548
rect 317 172 330 548
rect 270 160 330 172
rect 470 548 530 800
rect 570 654 630 800
rect 570 620 583 654
rect 617 620 630 654
rect 570 608 630 620
rect 470 172 483 548
rect 517 172 530 548
rect 470 160 530 172
rect 670 548 730 800
rect 670 172 683 548
rect 717 172 730 548
rect 670 160 730 172
<< labels >>
flabel pwell 20 20 20 20 0 FreeSans 0 0 0 0 b
flabel metal1 300 790 300 790 0 FreeSans 0 0 0 0 d1
port 1 nsew
flabel metal1 700 790 700 790 0 FreeSans 0 0 0 0 d2
port 2 nsew
flabel metal1 400 790 400 790 0 FreeSans 0 0 0 0 g1
port 3 nsew
flabel metal1 600 790 600 790 0 FreeSans 0 0 0 0 g2
port 4 nsew
flabel metal1 500 790 500 790 0 FreeSans 0 0 0 0 s
port 5 nsew
flabel metal1 100 790 100 790 0 FreeSans 0 0 0 0 b
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1000 800
<< end >>
