magic
tech sky130A
magscale 1 2
timestamp 1798147346
<< nwell >>
rect -36 -24 436 144
<< nsubdiff >>
rect 0 77 400 103
rect 0 43 133 77
rect 167 43 233 77
rect 267 43 400 77
rect 0 17 400 43
<< nsubdiffcont >>
rect 133 43 167 77
rect 233 43 267 77
<< locali >>
rect 0 77 400 103
rect 0 43 133 77
rect 167 43 233 77
rect 267 43 400 77
rect 0 17 400 43
<< viali >>
rect 133 43 167 77
rect 233 43 267 77
<< metal1 >>
rect 0 77 400 103
rect 0 43 133 77
rect 167 43 233 77
rect 267 43 400 77
rect 0 17 400 43
<< labels >>
flabel metal1 200 90 200 90 0 FreeSans 0 0 0 0 VDD
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 400 120
<< end >>
