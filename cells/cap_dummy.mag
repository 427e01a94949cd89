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
rect 40 82 160 120
rect 40 80 100 82
rect 40 50 50 80
rect 80 50 100 80
rect 132 50 160 82
rect 40 40 160 50
<< via3 >>
rect 100 50 132 82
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
rect 134 170 142 314
rect 95 142 142 170
rect 526 354 534 526
rect 526 314 668 354
rect 526 142 534 314
rect 95 134 534 142
rect 95 82 170 134
rect 95 50 100 82
rect 132 50 170 82
rect 95 45 170 50
rect 314 0 354 134
<< labels >>
flabel metal4 334 590 334 590 0 FreeSans 0 0 0 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 668 668
<< end >>
