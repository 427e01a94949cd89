magic
tech sky130A
magscale 1 2
timestamp 1798147346
<< psubdiff >>
rect 17 77 120 120
rect 17 43 43 77
rect 77 43 120 77
rect 17 17 120 43
<< psubdiffcont >>
rect 43 43 77 77
<< locali >>
rect 17 77 120 120
rect 17 43 43 77
rect 77 43 120 77
rect 17 17 120 43
<< viali >>
rect 43 43 77 77
<< metal1 >>
rect 17 77 120 120
rect 17 43 43 77
rect 77 43 120 77
rect 17 17 120 43
<< labels >>
flabel metal1 90 90 90 90 0 FreeSans 0 0 0 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 120 120
<< end >>
