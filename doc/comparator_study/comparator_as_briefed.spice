* comparator.spice    StrongARM comparator with NAND SR latch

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

* SR latch
* With d2 on VSS the two fingers of each nfet_pair form the series stack
* of one NAND, and n1, n2 are the shared sources between them.
Xna out VSS left outb n1 VSS nfet_pair
Xnb outb VSS right out n2 VSS nfet_pair
Xpa out out left outb VDD VDD pfet_pair
Xpb outb outb right out VDD VDD pfet_pair

.ends
