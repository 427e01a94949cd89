hold: droop of the held top plate with a rail's image across the off reset
* ---------------------------------------------------------------------------
* hold.sp    droop of top over 80 us in the MSB test state
* ---------------------------------------------------------------------------
* The core tracks VIN at a rail until 2 us, SAMPLE_TOP falls then and SAMPLE
* 20 ns later, and the MSB test word stays frozen. top then stands about
* half of VREF from VCM across the off reset. The droop is the change of
* top from 3 us to 83 us, a whole conversion's worth of holding. Case 1
* holds VIN at 0 and case 2 at VREF.
*
* The longest step is 1 us: nothing switches after 2 us, and on the
* extracted core at tt_1v80_27c droop_lsb came out 0.03083 against 0.03100
* with 200 ns steps, in 30 against 51 CPU-s (doc/core_study/costs.md).
*
* The current from VCM over the hold, times 80 us over the capacitance of
* top, gives the hand estimate of the droop. The capacitance comes from a
* small-signal current into top in the held state, the attenuation from a
* small signal on VIN while every plate tracks it.

.param case=1 acmode=0
.param vin_level={case == 1 ? 0 : vdd}
.param tfall=2u tedge=1n

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 dc {vin_level} ac {acmode == 1 ? 1 : 0}
Itop VSS xdut.top dc 0 ac {acmode == 2 ? 1 : 0}
Vclk CLK 0 0
Vsample_top SAMPLE_TOP 0 pwl(0 {acmode == 0 ? vdd : 0} {tfall} {acmode == 0 ? vdd : 0}
+ {tfall + tedge} 0)
Vsample SAMPLE 0 pwl(0 {acmode == 2 ? 0 : vdd} {tfall + 20n} {acmode == 2 ? 0 : vdd}
+ {tfall + 20n + tedge} 0)
Vlow LOW 0 0
Vhigh HIGH 0 {vdd}

* MSB test word: MAIN low, SUB and SUBD high
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE LOW LOW LOW LOW LOW LOW LOW
+ HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH CLK COMP sar_core

.option method=gear
* KLU: the extracted core holds about 3,600 nodes and 16,000 resistors,
* and ngspice's default solver is about three times slower on a
* small-signal solve (cost_weights.sp: 165 against 50 CPU-s at tt_1v80_27c) (doc/core_study/costs.md).
.option klu

.control
* attenuation: every bottom plate follows VIN while top floats
alterparam acmode=1
reset
op
let supply = v(vdd)
set supply = "$&supply"
echo "vdd = $supply" > hold.txt
ac lin 1 1meg 1meg
let gain = mag(v(xdut.top))
echo "attenuation = $&gain" >> hold.txt

* capacitance of top in the held state
alterparam acmode=2
reset
op
ac lin 1 1meg 1meg
let c_top = 1 / (2 * pi * 1meg * mag(v(xdut.top)))
echo "c_top = $&c_top" >> hold.txt

alterparam acmode=0
foreach case 1 2
  alterparam case = $case
  reset
  tran 10n 84u 0 1u
  meas tran top_start find v(xdut.top) at=3u
  meas tran top_end find v(xdut.top) at=83u
  meas tran q_vcm integ i(Vcm) from=3u to=83u
  echo "start_$case = $&top_start" >> hold.txt
  echo "end_$case = $&top_end" >> hold.txt
  echo "q_vcm_$case = $&q_vcm" >> hold.txt
end
.endc
.end
