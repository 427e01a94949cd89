* comparator.spice    StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------

.subckt comparator inp inn clk out outb VDD VSS

* input pair, ABBA
Xin1 x y inp inn tail VSS nfet_pair
Xin2 y x inn inp tail VSS nfet_pair

* tail
Xtail tail tail clk clk VSS VSS nfet_pair

* cross-coupled latch
Xnl left left right right x VSS nfet_pair
Xnr right right left left y VSS nfet_pair
Xpl left right right left VDD VDD pfet_pair

* precharge
Xpre left right clk clk VDD VDD pfet_pair
Xprex x y clk clk VDD VDD pfet_pair

* buffers
* The NAND gates load left and right by the previous decision, which alone
* gave some 30 mV of hysteresis; two inverters keep that load off the latch.
Xinvert_n left_inverted right_inverted left right VSS VSS nfet_pair
Xinvert_p left_inverted right_inverted left right VDD VDD pfet_pair
Xbuffer_n left_buffered right_buffered left_inverted right_inverted VSS VSS nfet_pair
Xbuffer_p left_buffered right_buffered left_inverted right_inverted VDD VDD pfet_pair

* SR latch
* With d2 on VSS the two fingers of each nfet_pair form the series stack
* of one NAND, and n1, n2 are the shared sources between them.
Xna out VSS left_buffered outb n1 VSS nfet_pair
Xnb outb VSS right_buffered out n2 VSS nfet_pair
Xpa out out left_buffered outb VDD VDD pfet_pair
Xpb outb outb right_buffered out VDD VDD pfet_pair

.ends
