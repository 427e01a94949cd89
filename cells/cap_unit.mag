magic
tech sky130A
timestamp 1798144928
<< metal2 >>
rect 45 80 85 130
rect 45 50 50 80
rect 80 50 85 80
rect 45 45 85 50
<< via2 >>
rect 50 50 80 80
<< metal3 >>
rect 120 160 548 548
rect 40 120 548 160
rect 40 80 160 120
rect 40 50 50 80
rect 80 50 160 80
rect 40 40 160 50
<< mimcap >>
rect 134 526 534 534
rect 134 142 142 526
rect 526 142 534 526
rect 134 134 534 142
<< mimcapcontact >>
rect 142 142 526 526
<< metal4 >>
rect 314 534 354 668
rect 134 526 534 534
rect 134 354 142 526
rect 0 314 142 354
rect 134 142 142 314
rect 526 354 534 526
rect 526 314 668 354
rect 526 142 534 314
rect 134 134 534 142
rect 314 0 354 134
<< labels >>
flabel metal4 334 590 334 590 0 FreeSans 0 0 0 0 top
port 1 nsew
flabel metal3 100 100 100 100 0 FreeSans 0 0 0 0 bot
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 668 668
<< end >>
