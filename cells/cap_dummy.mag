magic
tech sky130A
timestamp 1798160000
<< metal2 >>
rect 45 80 85 130
rect 45 50 50 80
rect 80 50 85 80
rect 45 45 85 50
<< via2 >>
rect 50 50 80 80
<< metal3 >>
rect 120 160 348 348
rect 40 120 348 160
rect 40 82 160 120
rect 40 80 100 82
rect 40 50 50 80
rect 80 50 100 80
rect 132 50 160 82
rect 40 40 160 50
<< via3 >>
rect 100 50 132 82
<< mimcap >>
rect 134 326 334 334
rect 134 142 142 326
rect 326 142 334 326
rect 134 134 334 142
<< mimcapcontact >>
rect 142 142 326 326
<< metal4 >>
rect 214 334 254 468
rect 134 326 334 334
rect 134 254 142 326
rect 0 214 142 254
rect 134 170 142 214
rect 95 142 142 170
rect 326 254 334 326
rect 326 214 468 254
rect 326 142 334 214
rect 95 134 334 142
rect 95 82 170 134
rect 95 50 100 82
rect 132 50 170 82
rect 95 45 170 50
rect 214 0 254 134
<< labels >>
flabel metal4 234 400 234 400 0 FreeSans 0 0 0 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 468 468
<< end >>
