cost_weights: one operating point and 15 small-signal solves on the core
* ---------------------------------------------------------------------------
* cost_weights.sp    the cost of the linearity weights' form, for the CI
*                    allocation (doc/core_study/costs.md)
* ---------------------------------------------------------------------------
* top held at VCM by the reset (SAMPLE_TOP high, SAMPLE low), every group
* low, then each of the 15 switched groups high in turn with a small signal
* on VREF; |v(top)| of each is printed. This is the cost measurement only;
* the linearity bench is not written here.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 dc {vdd} ac 1
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd/2}
Vsample_top SAMPLE_TOP 0 {vdd}
Vsample SAMPLE 0 0
Vclk CLK 0 0
Vm6 MAIN6 0 0
Vm5 MAIN5 0 0
Vm4 MAIN4 0 0
Vm3 MAIN3 0 0
Vm2 MAIN2 0 0
Vm1 MAIN1 0 0
Vm0 MAIN0 0 0
Vs6 SUB6 0 0
Vs5 SUB5 0 0
Vs4 SUB4 0 0
Vs3 SUB3 0 0
Vs2 SUB2 0 0
Vs1 SUB1 0 0
Vs0 SUB0 0 0
Vsd SUBD 0 0
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.control
op
let vv = v(vdd)
set level = "$&vv"
rusage time
foreach g vm6 vm5 vm4 vm3 vm2 vm1 vm0 vs6 vs5 vs4 vs3 vs2 vs1 vs0 vsd
  alter $g dc = $level
  ac lin 1 1k 1k
  let w = mag(v(xdut.top))
  echo "$g $&w"
  alter $g dc = 0
end
rusage time
.endc
.end
