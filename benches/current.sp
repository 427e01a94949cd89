current: average supply current of one conversion at 10 kS/s
* ---------------------------------------------------------------------------
* current.sp    charge from VDD, VREF and VCM over one conversion
* ---------------------------------------------------------------------------
* The XSPICE register in split mode runs the core. Its reset ends at 2 us
* in the reset period, and each rising register edge from 5 us on starts
* the next phase. The window from 5 us to 105 us holds every phase of the
* cycle once, from the tracking period to the reset period of the next
* conversion. The comparator's share is not measured here: a replica on
* the comparator's RC netlist cost more than the rest of the bench.
*
* The supply currents are integrated with Gear's method. Under the default
* trapezoidal rule the supply currents rang by about 20 uA from one time
* point to the next in the held state at ss_1v62_125c (the mean of the
* core's three supplies is near 1.4 nA), and the integrals read that
* ringing at the window edges: the held-state leakage came out as 0.47 uA
* there and below zero at tt_1v80_27c (doc/core_study/results.md).
.include $ROOT/benches/sar_logic.spice
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd * 128.37 / 256}
Vrclk RCLK 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
Vrst RST 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vsplit SPLIT 0 {vdd}
Xregister RCLK COMP RST SPLIT SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ sar_logic
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear
* KLU: the extracted core holds about 3,600 nodes and 16,000 resistors,
* and ngspice's default solver had not finished one conversion after 600 CPU-s at
* tt_1v80_27c; with KLU it took 136 CPU-s (doc/core_study/costs.md).
.option klu

.control
tran 20n 106u 0 500n
let supply = -i(Vdd)
let reference = -i(Vref)
let common = -i(Vcm)
meas tran q_vdd integ supply from=5u to=105u
meas tran q_vref integ reference from=5u to=105u
meas tran q_vcm integ common from=5u to=105u
* held state: the last 2 us of a decision phase, when nothing switches
meas tran q_held_vdd integ supply from=92u to=94.5u
meas tran q_held_vref integ reference from=92u to=94.5u
meas tran q_held_vcm integ common from=92u to=94.5u
let avg_ua = (q_vdd + q_vref + abs(q_vcm)) / 100u * 1e6
let leakage_ua = (q_held_vdd + q_held_vref + abs(q_held_vcm)) / 2.5u * 1e6
foreach k 7 6 5 4 3 2 1 0
  meas tran level find v(code$k) at=105.5u
  echo "code$k = $&level" >> current_code.txt
end
echo "avg_ua = $&avg_ua"
echo "leakage_ua = $&leakage_ua"
.endc
.end
