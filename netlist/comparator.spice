* comparator.spice    StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------
* Cells are grouped as the layout places them, mirror images about the axis
* of the input pair: the left half serves x and left, the right half y and
* right.

.subckt comparator inp inn clk out outb VDD VSS

* input pair, ABBA BAAB
Xin1 x y inp inn tail VSS nfet_pair
Xin2 y x inn inp tail VSS nfet_pair
Xin3 y x inn inp tail VSS nfet_pair
Xin4 x y inp inn tail VSS nfet_pair

* tail
Xtail tail tail clk_i clk_i VSS VSS nfet_pair

* clock buffer
* The tail and the precharge devices see the same clock edge whatever
* drives CLK, because the integration lasts well under a nanosecond.
Xclk1_n clk_n clk_n clk clk VSS VSS nfet_pair
Xclk1_p clk_n clk_n clk clk VDD VDD pfet_pair
Xclk2_n clk_i clk_i clk_n clk_n VSS VSS nfet_pair
Xclk2_p clk_i clk_i clk_n clk_n VDD VDD pfet_pair

* cross-coupled latch and precharge
Xlatch_l left left right right x VSS nfet_pair
Xlatch_r right right left left y VSS nfet_pair
Xcross_l left left right clk_i VDD VDD pfet_pair
Xcross_r right right clk_i left VDD VDD pfet_pair
Xprex x y clk_i clk_i VDD VDD pfet_pair

* buffers
* The NAND gates load left and right by the previous decision, which alone
* gave some 30 mV of hysteresis; two inverters keep that load off the latch.
Xbuffer_ln left_inverted left_buffered left left_inverted VSS VSS nfet_pair
Xbuffer_lp left_inverted left_buffered left left_inverted VDD VDD pfet_pair
Xbuffer_rn right_buffered right_inverted right_inverted right VSS VSS nfet_pair
Xbuffer_rp right_buffered right_inverted right_inverted right VDD VDD pfet_pair

* SR latch
* With d2 (or d1) on VSS the two fingers of each nfet_pair form the series
* stack of one NAND, and n1, n2 are the shared sources between them.
Xna out VSS left_buffered outb n1 VSS nfet_pair
Xnb VSS outb out right_buffered n2 VSS nfet_pair
Xpa out out left_buffered outb VDD VDD pfet_pair
Xpb outb outb out right_buffered VDD VDD pfet_pair

.ends
