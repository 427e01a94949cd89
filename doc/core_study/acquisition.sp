acquisition: reset period against the sequence without it, for the study
* ---------------------------------------------------------------------------
* acquisition.sp    excursion, sampled error and VREF charge of acquisition
* ---------------------------------------------------------------------------
* The cases and timing follow benches/track.sp. With sequence = 0 the word
* goes to midscale with SAMPLE_TOP at 3 us and SAMPLE rises 10 us later
* (the reset period). With sequence = 1 SAMPLE rises 20 ns after
* SAMPLE_TOP, the word follows 2 ns after SAMPLE, and the core tracks for
* two periods (the sequence without a reset period, whose register holds
* the last word until tracking starts). The VREF charge is integrated from
* the edge that ends the last decision until SAMPLE_TOP falls.
*
* Case 1 goes from code 0's last word to VIN = VREF, case 2 from code
* 255's to VIN = 0, and cases 3 to 7 convert codes 2, 85, 128, 170 and 253
* after themselves, VIN half an LSB above the code. Run 2k - 1 takes case k
* with the normal tracking time and run 2k with 100 us.

.param run=1 acmode=0
.param case={floor((run + 1) / 2)}
.param short={sequence == 0 ? 10u : 20u}
.param track={run - 2 * floor(run / 2) > 0.5 ? short : 100u}
.param tword=3u tedge=1n
.param tsample={sequence == 0 ? tword + 10u : tword + 20n}
.param tchange={sequence == 0 ? tword : tword + 22n}
.param tfall={tsample + track}
.param last={case == 1 ? 0 : case == 2 ? 255 : case == 3 ? 2 : case == 4 ? 85 :
+ case == 5 ? 128 : case == 6 ? 170 : 253}
.param vin_new={case == 1 ? vdd : case == 2 ? 0 : (last + 0.5) * vdd / 256}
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
Vsequence SEQUENCE 0 {sequence}
Vsample_top SAMPLE_TOP 0 pwl(0 {vdd * (1 - acmode)} 2u {vdd * (1 - acmode)} {2u + tedge} 0
+ {tword} 0 {tword + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0)
Vsample SAMPLE 0 pwl(0 {vdd * acmode} {tsample} {vdd * acmode} {tsample + tedge} {vdd}
+ {tfall + 20n} {vdd} {tfall + 20n + tedge} 0)
Vsubd SUBD 0 {vdd}
Vmain6 MAIN6 0 pwl(0 {vdd * bit6} {tchange} {vdd * bit6} {tchange + tedge} 0)
Vmain5 MAIN5 0 pwl(0 {vdd * bit5} {tchange} {vdd * bit5} {tchange + tedge} 0)
Vmain4 MAIN4 0 pwl(0 {vdd * bit4} {tchange} {vdd * bit4} {tchange + tedge} 0)
Vmain3 MAIN3 0 pwl(0 {vdd * bit3} {tchange} {vdd * bit3} {tchange + tedge} 0)
Vmain2 MAIN2 0 pwl(0 {vdd * bit2} {tchange} {vdd * bit2} {tchange + tedge} 0)
Vmain1 MAIN1 0 pwl(0 {vdd * bit1} {tchange} {vdd * bit1} {tchange + tedge} 0)
Vmain0 MAIN0 0 pwl(0 {vdd * bit0} {tchange} {vdd * bit0} {tchange + tedge} 0)
Vsub6 SUB6 0 pwl(0 {vdd * bit6} {tchange} {vdd * bit6} {tchange + tedge} {vdd})
Vsub5 SUB5 0 pwl(0 {vdd * bit5} {tchange} {vdd * bit5} {tchange + tedge} {vdd})
Vsub4 SUB4 0 pwl(0 {vdd * bit4} {tchange} {vdd * bit4} {tchange + tedge} {vdd})
Vsub3 SUB3 0 pwl(0 {vdd * bit3} {tchange} {vdd * bit3} {tchange + tedge} {vdd})
Vsub2 SUB2 0 pwl(0 {vdd * bit2} {tchange} {vdd * bit2} {tchange + tedge} {vdd})
Vsub1 SUB1 0 pwl(0 {vdd * bit1} {tchange} {vdd * bit1} {tchange + tedge} {vdd})
Vsub0 SUB0 0 pwl(0 {vdd * bit0} {tchange} {vdd * bit0} {tchange + tedge} {vdd})

Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear

.control
* values that must outlive each analysis's plot are kept in variables
alterparam acmode=1
alterparam tword=200u
reset
op
let supply = v(vdd)
set supply = "$&supply"
echo "vdd = $supply"
let sequence = v(sequence)
echo "sequence = $&sequence"
ac lin 1 1meg 1meg
let gain = mag(v(xdut.top))
echo "attenuation = $&gain"

alterparam acmode=0
alterparam tword=3u
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam run = $run
  reset
  op
  let sequence = v(sequence)
  let odd = $run - 2 * floor($run / 2)
  let short = 10u + 10u * sequence
  let track = odd * short + (1 - odd) * 100u
  let tsample = 3u + 10u * (1 - sequence) + 20n * sequence
  let stop = tsample + track + 5u
  let read = tsample + track + 4.9u
  let fall = tsample + track
  set stop = "$&stop"
  set read = "$&read"
  set fall = "$&fall"
  tran 10n $stop 0 100n
  meas tran top_read find v(xdut.top) at=$read
  meas tran top_max max v(xdut.top)
  meas tran top_min min v(xdut.top)
  meas tran q_ref integ i(Vref) from=2.99u to=$fall
  echo "top_$run = $&top_read"
  echo "max_$run = $&top_max"
  echo "min_$run = $&top_min"
  echo "qref_$run = $&q_ref"
end
.endc
.end
