fft: conversions of a coherent sine by the core and the XSPICE register
* ---------------------------------------------------------------------------
* fft.sp    one piece of the coherent FFT record: COUNT + 1 conversions
* ---------------------------------------------------------------------------
* The XSPICE register in split mode converts a sine about VCM at
* AMPLITUDE_DBFS below full scale (VREF/2), CYCLES cycles in POINTS
* conversions at 10 kS/s, CYCLES prime to POINTS. The register leaves its
* reset at 2 us in the reset period (midscale word, SAMPLE_TOP high); its
* rising edges from 5 us on start each phase, so conversion i tracks from
* 5 + 100 i us, samples when SAMPLE_TOP falls just after 15 + 100 i us, and
* its code stands from the edge at 95 + 100 i us to the next conversion's.
*
* Conversion 0 is sample FIRST of the record; it brings the history of its
* last word to conversion 1, sample FIRST + 1, so the record is cut into
* pieces that each start with a full conversion of the sample before them
* (benches/fft.py runs them). The sine's phase puts sample FIRST + i at the
* sampling edge of conversion i. Codes are read 5 us after each code edge.

.include $ROOT/benches/sar_logic.spice

.param first=63 count=1 points=64 cycles=29 amplitude_dbfs=-0.5
.param period=100u
.param fin={cycles / (points * period)}
.param amplitude={vdd / 2 * pow(10, amplitude_dbfs / 20)}
* phase in degrees of the sine at time zero, so that at the first sampling
* edge (15 us) it stands at sample FIRST
.param phase={360 * (cycles * first / points - fin * 15u)}
.csparam runs={count}
.csparam tstop={100u * count + 101u}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 {vdd}
Vcm VCM 0 {vdd/2}
Vin VIN 0 sin({vdd/2} {amplitude} {fin} 0 0 {phase})
Vrclk RCLK 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
Vrst RST 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vsplit SPLIT 0 {vdd}
Xregister RCLK COMP RST SPLIT SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ sar_logic
Xdut VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0
+ SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP sar_core

.option method=gear
* KLU and a shunt of 1e15 ohm on every node, as in alternate.sp, whose
* comments give the reasons
.option klu rshunt=1e15

.control
tran 20n $&tstop 0 500n
let supply = v(vdd)[0]
echo "vdd = $&supply" > fft.txt
* bit k of conversion n as bit_(10 n + k)
let n = 0
while n <= runs
  let at = 100u * n + 100u
  foreach k 7 6 5 4 3 2 1 0
    meas tran level find v(code$k) at=$&at
    let tag = 10 * n + $k
    echo "bit_$&tag = $&level" >> fft.txt
  end
  let n = n + 1
end
.endc
.end
