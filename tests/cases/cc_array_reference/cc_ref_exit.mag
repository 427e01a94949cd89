magic
tech sky130A
<< checkpaint >>
rect -630 -630 710 760
<< metal3 >>
rect 0 105 80 130
rect 0 65 20 105
rect 60 65 80 105
rect 0 40 80 65
<< via3 >>
rect 20 65 60 105
<< metal4 >>
rect 0 105 80 130
rect 0 65 20 105
rect 60 65 80 105
rect 0 0 80 65
<< end >>
