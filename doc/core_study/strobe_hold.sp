strobe_hold: top floating near VCM under eight comparator strobes with the word held
* ---------------------------------------------------------------------------
* strobe_hold.sp    charge that strobes and shunts take from a floating top
* ---------------------------------------------------------------------------
* top is held at VCM until 2 us with the MSB test word, then floats while
* the comparator strobes eight times (10 us period). top is read 0.1 us
* before each strobe and in the middle of the first. With rshunt=1e12 in
* place of 1e15 on the extracted core, top fell 0.92 mV a period.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd/2}
Vsample_top SAMPLE_TOP 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vsample SAMPLE 0 0
Vclk CLK 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
Vm6 MAIN6 0 0
Vm5 MAIN5 0 0
Vm4 MAIN4 0 0
Vm3 MAIN3 0 0
Vm2 MAIN2 0 0
Vm1 MAIN1 0 0
Vm0 MAIN0 0 0
Vs6 SUB6 0 {vdd}
Vs5 SUB5 0 {vdd}
Vs4 SUB4 0 {vdd}
Vs3 SUB3 0 {vdd}
Vs2 SUB2 0 {vdd}
Vs1 SUB1 0 {vdd}
Vs0 SUB0 0 {vdd}
Vsd SUBD 0 {vdd}
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core
.option method=gear
.option klu rshunt=1e15
.control
tran 20n 85u 0 500n
let k = 0
foreach t 4.9u 14.9u 24.9u 34.9u 44.9u 54.9u 64.9u 74.9u 84.9u
  meas tran top_at find v(xdut.top) at=$t
  echo "top_$&k = $&top_at"
  let k = k + 1
end
meas tran mid find v(xdut.top) at=7u
echo "top_mid_strobe1 = $&mid"
.endc
.end
