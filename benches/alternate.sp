alternate: rail inputs converted after the opposite rail's last word and after their own
* ---------------------------------------------------------------------------
* alternate.sp    code shift and top excursion of alternating rail inputs
* ---------------------------------------------------------------------------
* Inputs 2.5 LSB inside each rail are converted by the XSPICE register in
* split mode, each after the last word of its own code and after that of
* the other input. Sources hold the last word until 3 us, with top held at
* VCM until 2 us and floating after it as at the end of a conversion. At
* 3 us the controls pass to the register, which leaves its reset in the
* reset period: midscale word and SAMPLE_TOP high. Its clock edges at 13 us
* and on start tracking and the eight decisions, and the code stands after
* the edge at 103 us.
*
* The last word of code c holds MAIN[k] and SUB[k] at bit k + 1 of c, and
* SUBD high. Case 1 converts the low input after code 2's last word, case 2
* after code 253's; cases 3 and 4 convert the high input after code 253's
* and after code 2's.

.include $ROOT/benches/sar_logic.spice

.param case=1 thand=3u
.param input_lsb={case <= 2 ? 2.5 : 253.5}
.param last={case == 1 || case == 4 ? 2 : 253}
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
Vin VIN 0 {vdd * input_lsb / 256}
Vrclk RCLK 0 pulse(0 {vdd} {thand} 10n 10n 5u 10u)
Vrst RST 0 pwl(0 {vdd} {thand + 2u} {vdd} {thand + 2.01u} 0)
Vsplit SPLIT 0 {vdd}
Xregister RCLK COMP RST SPLIT R_SAMPLE_TOP R_SAMPLE R_MAIN6 R_MAIN5 R_MAIN4 R_MAIN3 R_MAIN2
+ R_MAIN1 R_MAIN0 R_SUB6 R_SUB5 R_SUB4 R_SUB3 R_SUB2 R_SUB1 R_SUB0 R_SUBD R_CLK
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 sar_logic

* controls from the sources until the hand-over, from the register after it
Vhand HAND 0 pwl(0 0 {thand} 0 {thand + 1n} 1)
Vpre_top PRE_TOP 0 pwl(0 {vdd} 2u {vdd} {2u + 1n} 0)
Bsample_top SAMPLE_TOP 0 V = v(HAND) * v(R_SAMPLE_TOP) + (1 - v(HAND)) * v(PRE_TOP)
Bsample SAMPLE 0 V = v(HAND) * v(R_SAMPLE)
Bclk CLK 0 V = v(HAND) * v(R_CLK)
Bsubd SUBD 0 V = v(HAND) * v(R_SUBD) + (1 - v(HAND)) * {vdd}
Bmain6 MAIN6 0 V = v(HAND) * v(R_MAIN6) + (1 - v(HAND)) * {vdd * bit6}
Bmain5 MAIN5 0 V = v(HAND) * v(R_MAIN5) + (1 - v(HAND)) * {vdd * bit5}
Bmain4 MAIN4 0 V = v(HAND) * v(R_MAIN4) + (1 - v(HAND)) * {vdd * bit4}
Bmain3 MAIN3 0 V = v(HAND) * v(R_MAIN3) + (1 - v(HAND)) * {vdd * bit3}
Bmain2 MAIN2 0 V = v(HAND) * v(R_MAIN2) + (1 - v(HAND)) * {vdd * bit2}
Bmain1 MAIN1 0 V = v(HAND) * v(R_MAIN1) + (1 - v(HAND)) * {vdd * bit1}
Bmain0 MAIN0 0 V = v(HAND) * v(R_MAIN0) + (1 - v(HAND)) * {vdd * bit0}
Bsub6 SUB6 0 V = v(HAND) * v(R_SUB6) + (1 - v(HAND)) * {vdd * bit6}
Bsub5 SUB5 0 V = v(HAND) * v(R_SUB5) + (1 - v(HAND)) * {vdd * bit5}
Bsub4 SUB4 0 V = v(HAND) * v(R_SUB4) + (1 - v(HAND)) * {vdd * bit4}
Bsub3 SUB3 0 V = v(HAND) * v(R_SUB3) + (1 - v(HAND)) * {vdd * bit3}
Bsub2 SUB2 0 V = v(HAND) * v(R_SUB2) + (1 - v(HAND)) * {vdd * bit2}
Bsub1 SUB1 0 V = v(HAND) * v(R_SUB1) + (1 - v(HAND)) * {vdd * bit1}
Bsub0 SUB0 0 V = v(HAND) * v(R_SUB0) + (1 - v(HAND)) * {vdd * bit0}

Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear
* KLU: the extracted core holds about 3,600 nodes and 16,000 resistors,
* and ngspice's default solver had not finished the first conversion after
* 13 minutes at tt_1v80_27c, against 118 CPU-s a conversion with KLU. With
* KLU alone the operating point of the extracted core once failed dynamic
* gmin stepping, so every node gets a shunt. The shunt is 1e15 ohm, not
* 1e12: the extraction cuts top into about 400 pieces, each with its own
* shunt, and at 1e12 ohm they drew 0.9 mV from the floating top every 10 us
* and raised the code of both rail inputs by one (doc/core_study/linearity.md).
.option klu rshunt=1e15

.control
foreach case 1 2 3 4
  alterparam case = $case
  reset
  tran 20n 104u 0 500n
  if $case = 1
    let supply = v(vdd)[0]
    set supply = "$&supply"
    echo "vdd = $supply" > alternate.txt
  end
  meas tran top_max max v(xdut.top)
  meas tran top_min min v(xdut.top)
  echo "max_$case = $&top_max" >> alternate.txt
  echo "min_$case = $&top_min" >> alternate.txt
  foreach k 7 6 5 4 3 2 1 0
    meas tran level find v(code$k) at=103.5u
    echo "bit_$case$k = $&level" >> alternate.txt
  end
end
.endc
.end
