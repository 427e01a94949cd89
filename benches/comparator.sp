comparator: input offset by a binary search while strobing
* ---------------------------------------------------------------------------
* comparator.sp    offset, decision time, charge and decision memory
* ---------------------------------------------------------------------------
* The clock runs with a 35 ns period, far faster than in the converter,
* which only shortens the runs. A trial reads its decision from the latch
* nodes 7 ns after the clock rises: left below right is a high decision.
* At ss_1v62_m40c the latch nodes of a trial 0.03 mV from the flip point
* stand 4 mV apart by then and only grow apart later. The SR latch would
* keep the previous answer for a trial that has not resolved, which looks
* like memory, so it is not read.
*
* A coarse search strobes six times from the precharged state over
* -100 mV to 100 mV and finds the flip point to 3.1 mV, so that the fault
* of a half-width input device (46 mV to 72 mV) is measured too. Two fine
* searches then strobe five times each from the
* precharged state with the SR latch holding a high or a low decision, set
* at the operating point, as the converter's comparator stands after a
* decision and the 5 us of precharge that follow it. They bracket the flip
* point to 0.2 mV, and the latch margins of the last trials either side
* place it inside the bracket. The CI time set these counts (seven trials
* over -200 mV to 200 mV and seven in each fine search at first, then six):
* against six fine trials, five moved the offsets of seven samples of the
* clean-clone CI run of commit d1ea515 by at most 0.05 mV and their memory
* by at most 0.0008 mV (doc/core_study/costs.md). The offset is the mean of the fine flip points and the
* memory the magnitude of their difference. A memory of up to 1.6 mV keeps
* both flip points inside the fine windows; more may leave one outside, and
* then no offset is printed. With timing=1 (`signoff sim
* signoff/sar_core.toml comparator --at timing=1`) the decision time and
* charge come from a decision 1 mV above the offset made after a low
* decision forced 30 mV below it, with a 20 ns precharge between them.
* No row reads them, and the extracted core's current bench now holds the
* comparator's charge, so the CI form (timing=0) leaves that run out: it
* was 15 % of an offset run (doc/core_study/costs.md).

.param vd=0 vh=0.4 history=0 timing=0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinn inn 0 {vdd/2}
Vinp inp 0 pwl(0 {vdd/2+vh} 25n {vdd/2+vh} 26n {vdd/2+vd})
Vtiming timing_flag 0 {timing}
Vclk clk 0 pulse(0 {vdd} 1n 0.5n 0.5n 14.5n 35n)
Xdut inp inn clk out outb VDD VSS comparator
Cout out 0 10f
Coutb outb 0 10f

* previous decision, set on the SR latch at the operating point and
* released before the clock rises
Vforce forced 0 {history > 0 ? vdd : 0}
Vforceb forcedb 0 {history > 0 ? 0 : vdd}
Vrelease release 0 pwl(0 {history == 0 ? 0 : 1} 0.4n {history == 0 ? 0 : 1} 0.5n 0)
Sforce out forced release 0 force
Sforceb outb forcedb release 0 force
.model force sw vt=0.5 vh=0.1 ron=100 roff=1e15

* The RC netlist needs reltol=1e-4. At the default 1e-3 the offsets of 40
* samples at tt_1v80_27c moved by up to 0.64 mV and one sample showed
* 1.17 mV of memory, in an earlier form that forced each previous decision
* in the transient; at 1e-4 and 1e-5 the figures agree within 0.001 mV.
* KLU solves the large RC netlist three to four times faster.
* noopiter: every trial's operating point fails the first Newton attempt
* at the precharged latch and falls back to gmin stepping; going there at
* once halved the operating points' cost, and one run at tt_1v80_27c took
* 9.6 against 11.8 CPU-s with the same offset_mv (0.176863), memory_mv
* (0.001286) and decision_ns (7.34761) (doc/core_study/costs.md).
.option klu reltol=1e-4 noopiter

.control
* values that must outlive each analysis's plot are kept in variables
* coarse search, one strobe from the precharged state
set bracketed = 1
set lo = -0.1
set hi = 0.1
repeat 6
  let mid = ($lo + $hi) / 2
  alterparam vh = $&mid
  alterparam vd = $&mid
  reset
  tran 0.2n 9n 0 1n
  let margin = v(xdut.right) - v(xdut.left)
  meas tran decided find margin at=8.5n
  if decided > 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
end
let coarse = ($lo + $hi) / 2
if abs(coarse) > 0.095
  set bracketed = 0
end
set coarse = "$&coarse"

* fine searches, after a high and after a low decision, each over 6.4 mV
* about the coarse flip point
foreach side 1 -1
  alterparam history = $side
  let edge = $coarse - 0.0032
  set lo = "$&edge"
  let edge = $coarse + 0.0032
  set hi = "$&edge"
  set tested_lo = 0
  set tested_hi = 0
  repeat 5
    let mid = ($lo + $hi) / 2
    alterparam vh = $&mid
    alterparam vd = $&mid
    reset
    tran 0.2n 9n 0 1n
    let margin = v(xdut.right) - v(xdut.left)
    meas tran decided find margin at=8.5n
    if decided > 0
      set hi = "$&mid"
      set margin_hi = "$&decided"
      set tested_hi = 1
    else
      set lo = "$&mid"
      set margin_lo = "$&decided"
      set tested_lo = 1
    end
  end

  * The latch nodes still part in proportion to the input 7 ns after the
  * clock rises at the slow corners, so the flip point is interpolated
  * between the last trials on either side. Where they have already
  * resolved, this gives the middle of the 0.1 mV bracket.
  let flip = ($lo + $hi) / 2
  if $tested_lo = 1
    if $tested_hi = 1
      let flip = $lo + ($hi - $lo) * $margin_lo / ($margin_lo - $margin_hi)
    end
  end
  if abs(flip - $coarse) > 0.0030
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

if $bracketed = 1
  echo "offset_mv = $offset"
  echo "memory_mv = $memory"
else
  echo "search bracketed nothing: the flip point lies outside -100 mV to 100 mV, or a fine search left its window"
end

* one decision 1 mV above the offset, after a low decision
let timing_run = v(timing_flag)[0]
if timing_run gt 0
  alterparam history = 0
  let trial = $offset / 1000 + 1m
  let before = $offset / 1000 - 0.03
  alterparam vh = $&before
  alterparam vd = $&trial
  reset
  tran 0.1n 71n 0 1n
  let half = v(vdd)[0] / 2
  meas tran delay trig v(clk) val=$&half td=30n rise=1 targ v(out) val=$&half td=30n rise=1
  let supply = -i(Vdd)
  meas tran charge integ supply from=36n to=71n
  let decision_ns = delay * 1e9
  let charge_fc = charge * 1e15
  echo "decision_ns = $&decision_ns"
  echo "charge_fc = $&charge_fc"
end
.endc
.end
