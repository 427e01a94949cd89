noise: comparator input-referred noise at frozen bias and with a noisy input
* ---------------------------------------------------------------------------
* noise.sp    comparator noise, its transient check and array attenuation
* ---------------------------------------------------------------------------
* The integration time t_int runs from clk_i crossing VDD/2 to the moment the
* common mode of x and y has fallen to the latch threshold vlatch: the source
* voltage at which a latch NMOS (w=2 l=0.5, gate and drain at VDD, bulk at
* VSS) conducts 100 nA * W/L. The cross-coupled NMOS start to conduct there.
*
* The white density S is read at 1 GHz, above the flicker corner and below
* the frequencies where the gate-drain capacitance of the input pair takes
* over. noise_op_mv = sqrt(S / (2 t_int)).
*
* The trnoise cross-check runs only with cross_check=1 (`signoff sim
* signoff/sar_core.toml noise --at cross_check=1`), where probit = 1 is
* written: noise_lsb comes from the frozen-bias figure at every corner, the
* probit figure is a printed cross-check of it, and its 400 decisions cost
* about 160 CPU-s a corner, which the CI time no longer carries even at
* tt_1v80_27c alone (doc/design_review.rst, R5).
*
* The trnoise source has a one-sided density of 2 na^2 nt below 1 / (2 nt).
* Its timepoints every nt make the transient costly, so the low phase is
* kept short: testbench switches restore x, y, left, right and tail to their
* precharged values and set out low, and every decision starts from the
* state of a long precharge. A decision is high when right stands above left
* at the end of the high phase, the state that sets out high.

.param vd=0 na=0 nt=0 cross_check=0
.param tdelay=1n tedge=50p thigh=10n tperiod=40n
.param clock_low=0 assist_on=0 rest_tail=0
.param rhold=1e12 hold_x=0 hold_y=0 hold_left=0 hold_right=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinn inn 0 {vdd/2}
Vinp clean 0 dc {vdd/2+vd} ac 1
Vnoise inp clean trnoise({na} {nt} 0 0)
Vclk clk 0 pulse({clock_low} {vdd} {tdelay} {tedge} {tedge} {thigh} {tperiod})
Xdut inp inn clk out outb VDD VSS comparator
Cout out 0 10f
Coutb outb 0 10f

* precharge assist
Vassist assist 0 pulse({assist_on} 0 {tdelay} {tedge} {tedge} {thigh} {tperiod})
.model assist sw vt=0.5 vh=0.1 ron=100 roff=1e12
Sassist_x xdut.x VDD assist 0 assist
Sassist_y xdut.y VDD assist 0 assist
Sassist_left xdut.left VDD assist 0 assist
Sassist_right xdut.right VDD assist 0 assist
Sassist_out out VSS assist 0 assist
Sassist_outb outb VDD assist 0 assist
Sassist_tail xdut.tail rested_tail assist 0 assist
Vrest_tail rested_tail 0 {rest_tail}

* frozen bias
Rhold_x xdut.x held_x {rhold} noisy=0
Rhold_y xdut.y held_y {rhold} noisy=0
Rhold_left xdut.left held_left {rhold} noisy=0
Rhold_right xdut.right held_right {rhold} noisy=0
Vhold_x held_x 0 {hold_x}
Vhold_y held_y 0 {hold_y}
Vhold_left held_left 0 {hold_left}
Vhold_right held_right 0 {hold_right}
Hdrain_x drain_x 0 Vhold_x 1
Hdrain drain drain_x Vhold_y -1

* the trnoise cross-check on request
Vcross_check cross_check_flag 0 {cross_check}

* latch threshold
Xlatch_probe VDD VDD probe VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
Vprobe probe 0 0

* array attenuation
Xarray bottom bottom bottom bottom bottom bottom bottom bottom
+ bottom bottom bottom bottom bottom bottom bottom bottom top VSS cdac
Vbottom bottom 0 dc 0 ac 1
Rtop top 0 1e15

* The default reltol serves the RC netlist here: at 1e-4 and 1e-5 noise_lsb
* moved by less than 1e-6 LSB and t_int by 0.1 ps at tt_1v80_27c, because
* the flip search only sets the bias. It keeps the trnoise runs affordable.
.option klu reltol=1e-3

.control
* values that must outlive each analysis's plot are kept in variables

* supply, tail at rest and latch threshold
op
let supply = v(vdd)
set supply = "$&supply"
let run_probit = v(cross_check_flag) gt 0.5
set probit = "$&run_probit"
let tail = v(xdut.tail)
alterparam rest_tail = $&tail
alterparam assist_on = 1
reset
dc Vprobe 0 $supply 5m
let probe_current = i(Vprobe)
meas dc vlatch when probe_current=400n
set vlatch = "$&vlatch"

* attenuation
ac lin 1 1meg 1meg
let gain = mag(v(top)) / mag(v(bottom))
set attenuation = "$&gain"

* timing of one decision, 10 ns high phase
tran 20p 25n
let half = $supply / 2
let common = (v(xdut.x) + v(xdut.y)) / 2
meas tran clk_i_rise when v(xdut.clk_i)=half rise=1
let bottom_level = $supply / 10
meas tran settled when common=$&bottom_level fall=1
meas tran clk_fall when v(clk)=half fall=1
meas tran clk_i_fall when v(xdut.clk_i)=half fall=1
* The decision is read 0.5 ns after x and y are down to VDD/10, when the
* input no longer steers it; the clock rises at 1 ns.
let high = settled - 1n + 0.5n
let low = clk_i_fall - clk_fall + 0.5n
set high = "$&high"
set low = "$&low"

* noiseless flip point
alterparam thigh = $high
let sample = 1n + 50p + $high
let stop = sample + 0.2n
set sample = "$&sample"
set stop = "$&stop"
set lo = -0.03
set hi = 0.03
repeat 13
  let middle = ($lo + $hi) / 2
  set middle = "$&middle"
  alterparam vd = $middle
  reset
  tran 20p $stop
  let separation = v(xdut.right) - v(xdut.left)
  meas tran decided find separation at=$sample
  if decided gt 0
    set hi = $middle
  else
    set lo = $middle
  end
end
let flip = ($lo + $hi) / 2
set flip = "$&flip"

* integration time and mid-integration bias
alterparam vd = $flip
reset
tran 10p $stop
let half = $supply / 2
let common = (v(xdut.x) + v(xdut.y)) / 2
meas tran start when v(xdut.clk_i)=half rise=1
meas tran end when common=$vlatch fall=1
let t_int = end - start
let middle = (start + end) / 2
meas tran middle_x find v(xdut.x) at=$&middle
meas tran middle_y find v(xdut.y) at=$&middle
meas tran middle_left find v(xdut.left) at=$&middle
meas tran middle_right find v(xdut.right) at=$&middle
set t_int = "$&t_int"

* white density at frozen bias
alterparam hold_x = $&middle_x
alterparam hold_y = $&middle_y
alterparam hold_left = $&middle_left
alterparam hold_right = $&middle_right
alterparam rhold = 1m
alterparam clock_low = $supply
alterparam assist_on = 0
reset
* noise analysis does not run with KLU
option sparse
noise v(drain) Vinp lin 1 1g 1g
let density = inoise_spectrum
let noise_op = sqrt(density^2 / (2 * $t_int))
set density = "$&density"
set noise_op = "$&noise_op"

* trnoise run
alterparam rhold = 1e12
alterparam clock_low = 0
alterparam assist_on = 1
let step = $t_int / 5
let amplitude = $density / sqrt(2 * step)
let high_steps = ceil($high / step)
let period = step * (high_steps + ceil($low / step))
* Clock edges fall halfway between trnoise points: an edge on a point
* stops ngspice with a timestep too small.
let delay = step * (ceil(1n / step) + 0.5)
alterparam nt = $&step
alterparam na = $&amplitude
alterparam tedge = $&step
let high_width = step * (high_steps - 1)
alterparam thigh = $&high_width
alterparam tperiod = $&period
alterparam tdelay = $&delay
let first_sample = delay + step * high_steps
set step = "$&step"
set period = "$&period"
set first_sample = "$&first_sample"
set amplitude = "$&amplitude"

let t_int_ns = $t_int * 1e9
let noise_op_mv = $noise_op * 1e3
let flip_mv = $flip * 1e3
let density_nv = $density * 1e9
let amplitude_mv = $amplitude * 1e3
let step_ps = $step * 1e12
let period_ns = $period * 1e9
set t_int_ns = "$&t_int_ns"
set noise_op_mv = "$&noise_op_mv"
echo "vdd = $supply" > noise.txt
echo "vlatch = $vlatch" >> noise.txt
echo "t_int_ns = $t_int_ns" >> noise.txt
echo "density_nv = $&density_nv" >> noise.txt
echo "noise_op_mv = $noise_op_mv" >> noise.txt
echo "attenuation = $attenuation" >> noise.txt
echo "flip_mv = $&flip_mv" >> noise.txt
echo "trnoise_na_mv = $&amplitude_mv" >> noise.txt
echo "trnoise_nt_ps = $&step_ps" >> noise.txt
echo "period_ns = $&period_ns" >> noise.txt
echo "probit = $probit" >> noise.txt

let stop = first_sample + 79 * period + step
set stop = "$&stop"
if $probit = 1
foreach k -2 -1 0 1 2
  let level = $flip + $k * $noise_op
  let level_mv = level * 1e3
  set level_mv = "$&level_mv"
  alterparam vd = $&level
  reset
  tran $step $stop
  let separation = v(xdut.right) - v(xdut.left)
  let j = 0
  while j < 80
    let sample = $first_sample + j * $period
    meas tran decided find separation at=$&sample
    let state = decided gt 0
    echo "decision = $level_mv $&state" >> noise.txt
    let j = j + 1
  end
end
end

echo "t_int_ns = $t_int_ns"
echo "noise_op_mv = $noise_op_mv"
echo "attenuation = $attenuation"
.endc
.end
