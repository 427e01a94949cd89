pedestal: top in the MSB test state with VIN at the predicted transition into 128
* ---------------------------------------------------------------------------
* pedestal.sp    top against VCM at the MSB test, VIN at transition 128
* ---------------------------------------------------------------------------
* carry.sp's weights and predicted level, then one acquisition from the
* last word of code 128 with VIN at that level. With no offset and no
* charge left by sampling, top would stand at VCM in the MSB test state;
* top_above_vcm_mv is how far above it stands 0.1 us before the first
* strobe.

.include $ROOT/benches/sar_logic.spice

.param carry=128 thand=3u

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 dc {vdd} ac 1
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd/2}
Vcarry CARRY 0 {carry}
Vis64 IS64 0 {carry == 64 ? 1 : 0}
Vis192 IS192 0 {carry == 192 ? 1 : 0}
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
* an analysis starts a new plot, so figures that outlive one are kept as
* variables
op
let supply = v(vdd)
set supply = "$&supply"
let n = v(carry)
set n = "$&n"
let flag = v(is64)
set is64 = "$&flag"
let flag = v(is192)
set is192 = "$&flag"
echo "vdd = $supply" > carry.txt
echo "carry = $n" >> carry.txt

* weights
foreach group main6 main5 main4 main3 main2 main1 main0 sub6 sub5 sub4 sub3 sub2 sub1 sub0 subd
  alter vpre_$group dc = $supply
  ac lin 1 1k 1k
  let weight = mag(v(xdut.top))
  set w_$group = "$&weight"
  echo "w_$group = $&weight" >> carry.txt
  alter vpre_$group dc = 0
end

* transition into code n, the main dummy weighed as the sub dummy
let total = $w_main6 + $w_main5 + $w_main4 + $w_main3 + $w_main2 + $w_main1 + $w_main0 + $w_sub6 + $w_sub5 + $w_sub4 + $w_sub3 + $w_sub2 + $w_sub1 + $w_sub0 + $w_subd + $w_subd
let tested = (1 - $is64) * $w_sub6 + $w_sub5 + $w_sub4 + $w_sub3 + $w_sub2 + $w_sub1 + $w_sub0 + $w_subd + $is192 * $w_main6
let level = tested / total * $supply
set level = "$&level"
let lsb = $supply / 256
set lsb = "$&lsb"
echo "level = $level" >> carry.txt

* top in the MSB test state, before the first strobe
alter vin dc = $level
alter vpre_subd dc = $supply
alter vpre_main6 dc = $supply
alter vpre_sub6 dc = $supply
tran 20n 28u 0 500n
meas tran top_test find v(xdut.top) at=27.9u
meas tran vcm_test find v(vcm) at=27.9u
let above_mv = 1000 * (top_test - vcm_test)
echo "top_above_vcm_mv = $&above_mv"
.endc
.end
