comparator: input offset by a binary search while strobing
* ---------------------------------------------------------------------------
* comparator.sp    offset, decision time, charge and decision memory
* ---------------------------------------------------------------------------
* The clock runs at 25 MHz, far faster than in the converter, which only
* shortens the runs. A trial reads its decision from the latch nodes at the
* end of the clock's high phase: left below right is a high decision. The
* SR latch would keep the previous answer for a trial that has not resolved
* by then, which looks like memory.
*
* Each trial strobes twice: the first decision is forced by the history
* input, the second is made on the trial input. A coarse search after a
* 400 mV history finds the flip point to 6.3 mV, so that the fault of a
* half-width input device is measured too. Two fine searches to 0.06 mV
* then follow a high and a low decision forced 30 mV either side of it. The
* offset is the mean of the fine flip points and the memory the magnitude
* of their difference.

.param vd=0 vh=0.4
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinn inn 0 {vdd/2}
Vinp inp 0 pwl(0 {vdd/2+vh} 40n {vdd/2+vh} 41n {vdd/2+vd})
Vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 19.5n 40n)
Xdut inp inn clk out outb VDD VSS comparator
Cout out 0 10f
Coutb outb 0 10f

.control
* values that must outlive each analysis's plot are kept in variables
* coarse search, after a high decision forced by 400 mV
set bracketed = 1
alterparam vh = 0.4
set lo = -0.2
set hi = 0.2
repeat 6
  let mid = ($lo + $hi) / 2
  alterparam vd = $&mid
  reset
  tran 0.2n 70n 0 1n
  let margin = v(xdut.right) - v(xdut.left)
  meas tran decided find margin at=69n
  if decided > 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
let coarse = ($lo + $hi) / 2
if abs(coarse) > 0.195
  set bracketed = 0
end
set coarse = "$&coarse"

* fine searches, after a high and after a low decision forced 30 mV from
* the coarse flip point, each over 30 mV about it
foreach side 1 -1
  let history = $coarse + $side * 0.03
  alterparam vh = $&history
  let edge = $coarse - 0.015
  set lo = "$&edge"
  let edge = $coarse + 0.015
  set hi = "$&edge"
  repeat 9
    let mid = ($lo + $hi) / 2
    alterparam vd = $&mid
    reset
    tran 0.2n 70n 0 1n
    let margin = v(xdut.right) - v(xdut.left)
  meas tran decided find margin at=69n
    if decided > 0
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let flip = ($lo + $hi) / 2
  if abs(flip - $coarse) > 0.0149
    set bracketed = 0
  end
  if $side > 0
    set flip_high = "$&flip"
  else
    set flip_low = "$&flip"
  end
end
let offset_mv = 1000 * ($flip_high + $flip_low) / 2
let memory_mv = 1000 * abs($flip_high - $flip_low)
set offset = "$&offset_mv"
set memory = "$&memory_mv"

* one decision 1 mV above the offset, after a low decision
let trial = $offset / 1000 + 1m
let history = $offset / 1000 - 0.03
alterparam vh = $&history
alterparam vd = $&trial
reset
tran 0.1n 90n 0 0.2n
let half = v(vdd)[0] / 2
meas tran delay trig v(clk) val=$&half td=45n rise=1 targ v(out) val=$&half td=45n rise=1
let supply = -i(Vdd)
meas tran charge integ supply from=50n to=90n
let decision_ns = delay * 1e9
let charge_fc = charge * 1e15
if $bracketed = 1
  echo "offset_mv = $offset"
  echo "memory_mv = $memory"
else
  echo "search bracketed nothing: the flip point lies outside -200 mV to 200 mV, or a fine search left its window"
end
echo "decision_ns = $&decision_ns"
echo "charge_fc = $&charge_fc"
.endc
.end
