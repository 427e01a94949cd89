settle: top-plate settling after the MSB test and the first down transition
* ---------------------------------------------------------------------------
* settle.sp    DAC settling of the schematic or extracted core
* ---------------------------------------------------------------------------
* VIN at 0 V makes the MSB test the largest step of top (half of VREF at
* the bottom plates) and leads to the first down transition, SUB6 falling.
* Each step is held for 50 us with no further switching, and the post
* script takes its final value at the end of the hold, never at the next
* evaluation edge.

* SAMPLE_TOP falls at 5 us and SAMPLE 20 ns later (the MSB test edge);
* SUB6 falls at 55.02 us (the first down transition). The control block names
* the same edges for the post script. The longest step is 500 ns: the edges
* are breakpoints, and on the extracted core time_us came out the same as
* with 20 ns steps (22.69 ns at tt_1v80_27c, 29.84 ns at ss_1v62_m40c) at a
* tenth of the cost (doc/core_study/costs.md).
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 0
Vsample_top SAMPLE_TOP 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
Vsample SAMPLE 0 pwl(0 {vdd} 5.02u {vdd} 5.022u 0)
Vsub6 SUB6 0 pwl(0 {vdd} 55.02u {vdd} 55.022u 0)
Vhigh HIGH 0 {vdd}
Vclk CLK 0 0
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE VSS VSS VSS VSS VSS VSS VSS
+ SUB6 HIGH HIGH HIGH HIGH HIGH HIGH HIGH CLK COMP sar_core

* KLU: the extracted core holds about 3,600 nodes and 16,000 resistors,
* and ngspice's default solver had not finished this deck after 600 CPU-s at
* tt_1v80_27c; with KLU it took 190 CPU-s (doc/core_study/costs.md).
.option klu

.control
tran 10n 106u 0 500n
let vcm_level = v(vcm)[0]
wrdata settle.txt v(xdut.top)
echo "msb_edge = 5.02e-6" > settle_edges.txt
echo "down_edge = 55.02e-6" >> settle_edges.txt
echo "hold = 50e-6" >> settle_edges.txt
echo "vcm = $&vcm_level" >> settle_edges.txt
.endc
.end
