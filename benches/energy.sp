energy: reference charge of the whole cycle in split and conventional mode
* ---------------------------------------------------------------------------
* energy.sp    charge from VREF over the ten periods of one conversion
* ---------------------------------------------------------------------------
* Sources drive the control words that the register gives a conversion of
* CODE after a conversion of CODE (the input history of section 2 of the
* plan: each code converted after itself), in split mode (SPLIT=1) or
* conventional mode (SPLIT=0), with the comparator clock held low. VIN
* stands at the middle of the code, (CODE + 0.5) LSB.
*
* Up to T0 the last word of CODE is held with SAMPLE_TOP high, from an
* operating point. At T0 the reset period sets the midscale word (MAIN low,
* SUB and SUBD high) with SAMPLE_TOP still high; SAMPLE rises 20 ns after
* T0 + 10 us and the bottom plates track VIN; SAMPLE_TOP falls at T0 +
* 20 us and SAMPLE 20 ns later, which leaves the array in the MSB test
* word. The decision of bit b is applied at T0 + 20 us + 10 us (8 - b), and
* the last word stands from T0 + 90 us to T0 + 100 us, where the cycle
* closes. Every edge takes 1 ns, as the register's outputs do.
*
* The last word of CODE holds, in split mode, MAIN[k] and SUB[k] at bit k+1
* and SUBD high; in conventional mode SUB and SUBD at bit 7 (the MSB group),
* MAIN[k] at bit k for k of 1 to 6 and MAIN0 high (the test of bit 0). In
* conventional mode MAIN[k] rises when bit k is tested, at the edge that
* applies bit k+1, and takes bit k at the next edge.
*
* The deck prints, for each code and mode in the lists CODES and MODES, the
* charge from VREF in the reset period, the tracking period, the MSB test
* period and the eight decision periods (the MSB test's among them), and
* the charge from VIN and VCM over the cycle, each under the tag
* 10 CODE + SPLIT.

.param code=128 split=1 t0=2u
.param tend={t0 + 100u}
.param far={t0 + 200u}
.param b1={floor(code / 2) - 2 * floor(code / 4)}
.param b2={floor(code / 4) - 2 * floor(code / 8)}
.param b3={floor(code / 8) - 2 * floor(code / 16)}
.param b4={floor(code / 16) - 2 * floor(code / 32)}
.param b5={floor(code / 32) - 2 * floor(code / 64)}
.param b6={floor(code / 64) - 2 * floor(code / 128)}
.param b7={floor(code / 128) - 2 * floor(code / 256)}
* the edge that applies the decision of bit b
.param e1={t0 + 90u} e2={t0 + 80u} e3={t0 + 70u} e4={t0 + 60u} e5={t0 + 50u}
.param e6={t0 + 40u} e7={t0 + 30u}

* MAIN[k]: last level, risen level at the edge of bit k+1, level after the
* edge of bit k (conventional mode only)
.param lm6={split ? b7 : b6} am6={split ? b7 : 1} bm6={split ? b7 : b6} fm6={split ? far : e6}
.param lm5={split ? b6 : b5} am5={split ? b6 : 1} bm5={split ? b6 : b5} fm5={split ? far : e5}
.param lm4={split ? b5 : b4} am4={split ? b5 : 1} bm4={split ? b5 : b4} fm4={split ? far : e4}
.param lm3={split ? b4 : b3} am3={split ? b4 : 1} bm3={split ? b4 : b3} fm3={split ? far : e3}
.param lm2={split ? b3 : b2} am2={split ? b3 : 1} bm2={split ? b3 : b2} fm2={split ? far : e2}
.param lm1={split ? b2 : b1} am1={split ? b2 : 1} bm1={split ? b2 : b1} fm1={split ? far : e1}
.param lm0={split ? b1 : 1}  am0={split ? b1 : 1} bm0={split ? b1 : 1}  fm0={far}
* SUB[k]: last level and level after the edge of bit k+1; SUBD's
.param ls6={split ? b7 : b7} ls5={split ? b6 : b7} ls4={split ? b5 : b7} ls3={split ? b4 : b7}
.param ls2={split ? b3 : b7} ls1={split ? b2 : b7} ls0={split ? b1 : b7}
.param es6={e7} es5={split ? e6 : e7} es4={split ? e5 : e7} es3={split ? e4 : e7}
.param es2={split ? e3 : e7} es1={split ? e2 : e7} es0={split ? e1 : e7}
.param lsd={split ? 1 : b7}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 {vdd * (code + 0.5) / 256}
Vclk CLK 0 0
Vsample_top SAMPLE_TOP 0 pwl(0 {vdd} {t0 + 20u} {vdd} {t0 + 20.001u} 0)
Vsample SAMPLE 0 pwl(0 0 {t0 + 10.02u} 0 {t0 + 10.021u} {vdd} {t0 + 20.02u} {vdd} {t0 + 20.021u} 0)

Vmain6 MAIN6 0 pwl(0 {vdd*lm6} {t0} {vdd*lm6} {t0+1n} 0 {e7} 0 {e7+1n} {vdd*am6} {fm6} {vdd*am6} {fm6+1n} {vdd*bm6})
Vmain5 MAIN5 0 pwl(0 {vdd*lm5} {t0} {vdd*lm5} {t0+1n} 0 {e6} 0 {e6+1n} {vdd*am5} {fm5} {vdd*am5} {fm5+1n} {vdd*bm5})
Vmain4 MAIN4 0 pwl(0 {vdd*lm4} {t0} {vdd*lm4} {t0+1n} 0 {e5} 0 {e5+1n} {vdd*am4} {fm4} {vdd*am4} {fm4+1n} {vdd*bm4})
Vmain3 MAIN3 0 pwl(0 {vdd*lm3} {t0} {vdd*lm3} {t0+1n} 0 {e4} 0 {e4+1n} {vdd*am3} {fm3} {vdd*am3} {fm3+1n} {vdd*bm3})
Vmain2 MAIN2 0 pwl(0 {vdd*lm2} {t0} {vdd*lm2} {t0+1n} 0 {e3} 0 {e3+1n} {vdd*am2} {fm2} {vdd*am2} {fm2+1n} {vdd*bm2})
Vmain1 MAIN1 0 pwl(0 {vdd*lm1} {t0} {vdd*lm1} {t0+1n} 0 {e2} 0 {e2+1n} {vdd*am1} {fm1} {vdd*am1} {fm1+1n} {vdd*bm1})
Vmain0 MAIN0 0 pwl(0 {vdd*lm0} {t0} {vdd*lm0} {t0+1n} 0 {e1} 0 {e1+1n} {vdd*am0} {fm0} {vdd*am0} {fm0+1n} {vdd*bm0})
Vsub6 SUB6 0 pwl(0 {vdd*ls6} {t0} {vdd*ls6} {t0+1n} {vdd} {es6} {vdd} {es6+1n} {vdd*ls6})
Vsub5 SUB5 0 pwl(0 {vdd*ls5} {t0} {vdd*ls5} {t0+1n} {vdd} {es5} {vdd} {es5+1n} {vdd*ls5})
Vsub4 SUB4 0 pwl(0 {vdd*ls4} {t0} {vdd*ls4} {t0+1n} {vdd} {es4} {vdd} {es4+1n} {vdd*ls4})
Vsub3 SUB3 0 pwl(0 {vdd*ls3} {t0} {vdd*ls3} {t0+1n} {vdd} {es3} {vdd} {es3+1n} {vdd*ls3})
Vsub2 SUB2 0 pwl(0 {vdd*ls2} {t0} {vdd*ls2} {t0+1n} {vdd} {es2} {vdd} {es2+1n} {vdd*ls2})
Vsub1 SUB1 0 pwl(0 {vdd*ls1} {t0} {vdd*ls1} {t0+1n} {vdd} {es1} {vdd} {es1+1n} {vdd*ls1})
Vsub0 SUB0 0 pwl(0 {vdd*ls0} {t0} {vdd*ls0} {t0+1n} {vdd} {es0} {vdd} {es0+1n} {vdd*ls0})
Vsubd SUBD 0 pwl(0 {vdd*lsd} {t0} {vdd*lsd} {t0+1n} {vdd} {e7} {vdd} {e7+1n} {vdd*lsd})

Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

* Gear's method, as in current.sp, whose comments give the reason; KLU and
* the shunt as in alternate.sp
.option method=gear
.option klu rshunt=1e15
.csparam t0={t0}
.csparam tend={tend}

.control
* the lists that benches/energy.py sets
set codes = ( 128 )
set modes = ( 1 0 )
echo "t0 = $&t0" > energy.txt
foreach c $codes
  foreach m $modes
    alterparam code = $c
    alterparam split = $m
    reset
    tran 20n $&tend 0 500n
    let tag = 10 * $c + $m
    let supply = v(vdd)[0]
    let reference = -i(Vref)
    let input = -i(Vin)
    let common = -i(Vcm)
    let t1 = t0 + 10u
    let t2 = t0 + 20u
    meas tran q_reset integ reference from=$&t0 to=$&t1
    meas tran q_track integ reference from=$&t1 to=$&t2
    let t3 = t0 + 30u
    meas tran q_msb integ reference from=$&t2 to=$&t3
    meas tran q_decide integ reference from=$&t2 to=$&tend
    meas tran q_vin integ input from=$&t0 to=$&tend
    meas tran q_vcm integ common from=$&t0 to=$&tend
    echo "vdd_$&tag = $&supply" >> energy.txt
    echo "reset_$&tag = $&q_reset" >> energy.txt
    echo "track_$&tag = $&q_track" >> energy.txt
    echo "msb_$&tag = $&q_msb" >> energy.txt
    echo "decide_$&tag = $&q_decide" >> energy.txt
    echo "vin_$&tag = $&q_vin" >> energy.txt
    echo "vcm_$&tag = $&q_vcm" >> energy.txt
  end
end
.endc
.end
