track: acquisition of the core from a rail's last word, with the reset period
* ---------------------------------------------------------------------------
* track.sp    top excursion and sampled error of the acquisition
* ---------------------------------------------------------------------------
* Each case starts from the last word of a conversion at a rail, set by
* sources, with top held at VCM and then left floating for 1 us as at the
* end of a conversion. At 3 us the word goes to midscale and SAMPLE_TOP
* rises (the reset period), at 13 us SAMPLE rises (tracking), and after the
* tracking time SAMPLE_TOP falls with SAMPLE 20 ns later, which leaves the
* MSB test word. top is read 4.9 us later, just before the evaluation edge.
* The comparator clock stays low: the kick of its first strobe is the same
* after 10 us and after 100 us of tracking.
*
* The last word of code c holds MAIN[k] and SUB[k] at bit k + 1 of c, and
* SUBD high. Each case runs with 10 us and with 100 us of tracking, and
* the sampled error is the difference of the two readings. The attenuation
* comes from a small signal on VIN while every plate tracks it.

.param run=1 acmode=0
.param case={floor((run + 1) / 2)}
.param track={run - 2 * floor(run / 2) > 0.5 ? 10u : 100u}
.param tword=3u tedge=1n
.param tfall={tword + 10u + track}
.param last={case == 2 || case >= 6 ? 255 : 0}
.param vin_new={case == 1 ? vdd : case == 2 ? 0 : case == 3 || case == 6 ? 0.80 :
+ case == 4 || case == 7 ? 0.875 : 0.95}
.param bit0={floor(last / 2) - 2 * floor(last / 4)}
.param bit1={floor(last / 4) - 2 * floor(last / 8)}
.param bit2={floor(last / 8) - 2 * floor(last / 16)}
.param bit3={floor(last / 16) - 2 * floor(last / 32)}
.param bit4={floor(last / 32) - 2 * floor(last / 64)}
.param bit5={floor(last / 64) - 2 * floor(last / 128)}
.param bit6={floor(last / 128) - 2 * floor(last / 256)}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 dc {vin_new} ac 1
Vclk CLK 0 0
Vsample_top SAMPLE_TOP 0 pwl(0 {vdd * (1 - acmode)} 2u {vdd * (1 - acmode)} {2u + tedge} 0
+ {tword} 0 {tword + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)
Vsample SAMPLE 0 pwl(0 {vdd * acmode} {tword + 10u} {vdd * acmode} {tword + 10u + tedge} {vdd}
+ {tfall + 20n} {vdd} {tfall + 20n + tedge} 0)
Vsubd SUBD 0 {vdd}

* MAIN[k] from bit k + 1 of the last word to low, SUB[k] to high
Vmain6 MAIN6 0 pwl(0 {vdd * bit6} {tword} {vdd * bit6} {tword + tedge} 0)
Vmain5 MAIN5 0 pwl(0 {vdd * bit5} {tword} {vdd * bit5} {tword + tedge} 0)
Vmain4 MAIN4 0 pwl(0 {vdd * bit4} {tword} {vdd * bit4} {tword + tedge} 0)
Vmain3 MAIN3 0 pwl(0 {vdd * bit3} {tword} {vdd * bit3} {tword + tedge} 0)
Vmain2 MAIN2 0 pwl(0 {vdd * bit2} {tword} {vdd * bit2} {tword + tedge} 0)
Vmain1 MAIN1 0 pwl(0 {vdd * bit1} {tword} {vdd * bit1} {tword + tedge} 0)
Vmain0 MAIN0 0 pwl(0 {vdd * bit0} {tword} {vdd * bit0} {tword + tedge} 0)
Vsub6 SUB6 0 pwl(0 {vdd * bit6} {tword} {vdd * bit6} {tword + tedge} {vdd})
Vsub5 SUB5 0 pwl(0 {vdd * bit5} {tword} {vdd * bit5} {tword + tedge} {vdd})
Vsub4 SUB4 0 pwl(0 {vdd * bit4} {tword} {vdd * bit4} {tword + tedge} {vdd})
Vsub3 SUB3 0 pwl(0 {vdd * bit3} {tword} {vdd * bit3} {tword + tedge} {vdd})
Vsub2 SUB2 0 pwl(0 {vdd * bit2} {tword} {vdd * bit2} {tword + tedge} {vdd})
Vsub1 SUB1 0 pwl(0 {vdd * bit1} {tword} {vdd * bit1} {tword + tedge} {vdd})
Vsub0 SUB0 0 pwl(0 {vdd * bit0} {tword} {vdd * bit0} {tword + tedge} {vdd})

Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear
* KLU: the extracted core holds about 3,600 nodes and 16,000 resistors,
* and ngspice's default solver is about three times slower on a
* small-signal solve (cost_weights.sp: 165 against 50 CPU-s at tt_1v80_27c) (doc/core_study/costs.md).
.option klu

.control
* values that must outlive each analysis's plot are kept in variables

* attenuation: every bottom plate follows VIN while top floats
alterparam acmode=1
alterparam tword=200u
reset
op
let supply = v(vdd)
set supply = "$&supply"
echo "vdd = $supply" > track.txt
ac lin 1 1meg 1meg
let gain = mag(v(xdut.top))
echo "attenuation = $&gain" >> track.txt

* case 1: from code 0 to VIN = VREF; case 2: from code 255 to VIN = 0;
* cases 3 to 5: from code 0 to 0.80, 0.875 and 0.95 V; cases 6 to 8:
* from code 255 to the same. Run 2k - 1 tracks case k for 10 us and run 2k
* for 100 us.
alterparam acmode=0
alterparam tword=3u
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam run = $run
  reset
  let odd = $run - 2 * floor($run / 2)
  let track = odd * 10u + (1 - odd) * 100u
  let stop = 3u + 10u + track + 5u
  let read = 3u + 10u + track + 4.9u
  set stop = "$&stop"
  set read = "$&read"
  tran 10n $stop 0 1u
  meas tran top_read find v(xdut.top) at=$read
  meas tran top_max max v(xdut.top)
  meas tran top_min min v(xdut.top)
  echo "top_$run = $&top_read" >> track.txt
  echo "max_$run = $&top_max" >> track.txt
  echo "min_$run = $&top_min" >> track.txt
end

* top's step at the midscale word in case 1, for the hand check
alterparam run = 1
reset
tran 1n 4u 0 10n
meas tran step_peak max v(xdut.top) from=3u to=4u
let step = step_peak - v(vcm)[0]
echo "midscale_step = $&step" >> track.txt
.endc
.end
