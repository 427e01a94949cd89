weights_ac: group weights as the small-signal response of the held top plate
* ---------------------------------------------------------------------------
* weights_ac.sp    group weights from v(top) with top held at VCM
* ---------------------------------------------------------------------------
* SAMPLE_TOP high and SAMPLE low hold top at VCM through the reset. Each of
* the 15 switched groups is raised alone, and |v(top)| for a 1 V signal on
* VREF at 1 kHz is in proportion to that group's capacitance to top, wiring
* included. The main dummy, tied low inside the core, is never raised.
* make carry runs it beside the capacitance read as a cross-check of the
* predicted carry level, and doc/core_study/weights_check.py against the
* read of each mismatch sample.

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 dc {vdd} ac 1
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd/2}
Vsample_top SAMPLE_TOP 0 {vdd}
Vsample SAMPLE 0 0
Vclk CLK 0 0
Vmain6 MAIN6 0 0
Vmain5 MAIN5 0 0
Vmain4 MAIN4 0 0
Vmain3 MAIN3 0 0
Vmain2 MAIN2 0 0
Vmain1 MAIN1 0 0
Vmain0 MAIN0 0 0
Vsub6 SUB6 0 0
Vsub5 SUB5 0 0
Vsub4 SUB4 0 0
Vsub3 SUB3 0 0
Vsub2 SUB2 0 0
Vsub1 SUB1 0 0
Vsub0 SUB0 0 0
Vsubd SUBD 0 0
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

* KLU: three times faster than the default solver on the extracted core
.option klu

.control
op
let level = v(vdd)
set level = "$&level"
foreach group main6 main5 main4 main3 main2 main1 main0 sub6 sub5 sub4 sub3 sub2 sub1 sub0 subd
  alter v$group dc = $level
  ac lin 1 1k 1k
  let magnitude = mag(v(xdut.top))
  echo "w_$group = $&magnitude"
  alter v$group dc = 0
end
.endc
.end
