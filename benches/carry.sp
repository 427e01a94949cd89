carry: conversions either side of a major carry predicted from the read weights
* ---------------------------------------------------------------------------
* carry.sp    transistor-level codes about a major carry
* ---------------------------------------------------------------------------
* benches/carry.py predicts the level of the transition into code n
* (n = 128, or 64 and 192 in make carry) from the group capacitances that
* the linearity bench reads from the same extracted netlist, writes it and
* n into the parameter line below, and runs this deck. The register
* converts that level less and plus 0.5 LSB.
*
* Each conversion starts from the last word of the code on the far side of
* the carry, held by sources until 3 us with top held at VCM until 2 us; at
* 3 us the register takes over in its reset period. The last word of code
* c holds MAIN[k] and SUB[k] at bit k + 1 of c, and SUBD high. The code
* stands after the edge at 103 us.

.include $ROOT/benches/sar_logic.spice

.param carry=128 level=0.81 thand=3u

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd/2}
Vcarry CARRY 0 {carry}
Vlevel LEVEL 0 {level}
Vrclk RCLK 0 pulse(0 {vdd} {thand} 10n 10n 5u 10u)
Vrst RST 0 pwl(0 {vdd} {thand + 2u} {vdd} {thand + 2.01u} 0)
Vsplit SPLIT 0 {vdd}
Xregister RCLK COMP RST SPLIT R_SAMPLE_TOP R_SAMPLE R_MAIN6 R_MAIN5 R_MAIN4 R_MAIN3 R_MAIN2
+ R_MAIN1 R_MAIN0 R_SUB6 R_SUB5 R_SUB4 R_SUB3 R_SUB2 R_SUB1 R_SUB0 R_SUBD R_CLK
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 sar_logic

* word before the hand-over
Vpre_main6 PRE_MAIN6 0 0
Vpre_main5 PRE_MAIN5 0 0
Vpre_main4 PRE_MAIN4 0 0
Vpre_main3 PRE_MAIN3 0 0
Vpre_main2 PRE_MAIN2 0 0
Vpre_main1 PRE_MAIN1 0 0
Vpre_main0 PRE_MAIN0 0 0
Vpre_sub6 PRE_SUB6 0 0
Vpre_sub5 PRE_SUB5 0 0
Vpre_sub4 PRE_SUB4 0 0
Vpre_sub3 PRE_SUB3 0 0
Vpre_sub2 PRE_SUB2 0 0
Vpre_sub1 PRE_SUB1 0 0
Vpre_sub0 PRE_SUB0 0 0
Vpre_subd PRE_SUBD 0 0

* controls from the sources until the hand-over, from the register after it
Vhand HAND 0 pwl(0 0 {thand} 0 {thand + 1n} 1)
Vpre_top PRE_TOP 0 pwl(0 {vdd} 2u {vdd} {2u + 1n} 0)
Bsample_top SAMPLE_TOP 0 V = v(HAND) * v(R_SAMPLE_TOP) + (1 - v(HAND)) * v(PRE_TOP)
Bsample SAMPLE 0 V = v(HAND) * v(R_SAMPLE)
Bclk CLK 0 V = v(HAND) * v(R_CLK)
Bsubd SUBD 0 V = v(HAND) * v(R_SUBD) + (1 - v(HAND)) * v(PRE_SUBD)
Bmain6 MAIN6 0 V = v(HAND) * v(R_MAIN6) + (1 - v(HAND)) * v(PRE_MAIN6)
Bmain5 MAIN5 0 V = v(HAND) * v(R_MAIN5) + (1 - v(HAND)) * v(PRE_MAIN5)
Bmain4 MAIN4 0 V = v(HAND) * v(R_MAIN4) + (1 - v(HAND)) * v(PRE_MAIN4)
Bmain3 MAIN3 0 V = v(HAND) * v(R_MAIN3) + (1 - v(HAND)) * v(PRE_MAIN3)
Bmain2 MAIN2 0 V = v(HAND) * v(R_MAIN2) + (1 - v(HAND)) * v(PRE_MAIN2)
Bmain1 MAIN1 0 V = v(HAND) * v(R_MAIN1) + (1 - v(HAND)) * v(PRE_MAIN1)
Bmain0 MAIN0 0 V = v(HAND) * v(R_MAIN0) + (1 - v(HAND)) * v(PRE_MAIN0)
Bsub6 SUB6 0 V = v(HAND) * v(R_SUB6) + (1 - v(HAND)) * v(PRE_SUB6)
Bsub5 SUB5 0 V = v(HAND) * v(R_SUB5) + (1 - v(HAND)) * v(PRE_SUB5)
Bsub4 SUB4 0 V = v(HAND) * v(R_SUB4) + (1 - v(HAND)) * v(PRE_SUB4)
Bsub3 SUB3 0 V = v(HAND) * v(R_SUB3) + (1 - v(HAND)) * v(PRE_SUB3)
Bsub2 SUB2 0 V = v(HAND) * v(R_SUB2) + (1 - v(HAND)) * v(PRE_SUB2)
Bsub1 SUB1 0 V = v(HAND) * v(R_SUB1) + (1 - v(HAND)) * v(PRE_SUB1)
Bsub0 SUB0 0 V = v(HAND) * v(R_SUB0) + (1 - v(HAND)) * v(PRE_SUB0)

Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear
* KLU and a 1e15 ohm shunt on every node, as in alternate.sp
.option klu rshunt=1e15

.control
let supply = @vdd[dc]
set supply = "$&supply"
let n = @vcarry[dc]
set n = "$&n"
let level = @vlevel[dc]
set level = "$&level"
let lsb = $supply / 256
set lsb = "$&lsb"
echo "vdd = $supply" > carry.txt
echo "carry = $n" >> carry.txt
echo "level = $level" >> carry.txt

foreach case 1 2
  if $case = 1
    let vin_level = $level - 0.5 * $lsb
    let last = $n
  else
    let vin_level = $level + 0.5 * $lsb
    let last = $n - 1
  end
  set vin_level = "$&vin_level"
  alter vin dc = $vin_level
  echo "vin_$case = $vin_level" >> carry.txt
  alter vpre_subd dc = $supply
  let divisor = 2
  foreach k 0 1 2 3 4 5 6
    let bit = floor(last / divisor) - 2 * floor(last / (2 * divisor))
    let drive = bit * $supply
    set drive = "$&drive"
    alter vpre_main$k dc = $drive
    alter vpre_sub$k dc = $drive
    let divisor = 2 * divisor
  end
  tran 20n 104u 0 500n
  meas tran top_max max v(xdut.top)
  meas tran top_min min v(xdut.top)
  echo "max_$case = $&top_max" >> carry.txt
  echo "min_$case = $&top_min" >> carry.txt
  foreach k 7 6 5 4 3 2 1 0
    meas tran level_bit find v(code$k) at=103.5u
    echo "bit_$case$k = $&level_bit" >> carry.txt
  end
end
.endc
.end
