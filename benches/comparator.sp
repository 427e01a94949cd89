comparator: input offset by an interpolating search while strobing
* ---------------------------------------------------------------------------
* comparator.sp    offset, decision time, charge and decision memory
* ---------------------------------------------------------------------------
* The clock runs with a 35 ns period, far faster than in the converter,
* which only shortens the runs. A trial strobes once from the precharged
* state, with the SR latch holding a high or a low decision set at the
* operating point, as the converter's comparator stands after a decision
* and the 5 us of precharge that follow it. The trial's decision is read
* from the latch nodes 7 ns after the clock rises: left below right is a
* high decision. The SR latch would keep the previous answer for a trial
* that has not resolved, which looks like memory, so it is not read.
*
* Each search after a decision ends at a bracket of 0.2 mV, as the
* bisection before it did, and its flip point is interpolated inside that
* bracket. Each trial's margin (right less left) is kept on a 0.2 ns grid.
* The next input is interpolated linearly between the two trials that
* bracket the flip point: on their 7 ns margins where both are below half
* the supply, else at the latest earlier grid time where both are below
* half the supply and of opposite sign, else on the 7 ns margins all the
* same, which for resolved latch nodes gives about the middle of the
* bracket. It is set past that estimate by 1/64 of the bracket (at least
* 0.04 mV) on the side of the farther end, so that it replaces that end,
* and the share grows fourfold each time it does not. The search after a
* high decision starts at zero and steps out by 8 mV, 32 mV and 128 mV, up
* to the edge of the -200 mV to 200 mV window, until it brackets the flip
* point; the search after a low decision starts from the first one's
* bracket and steps out by 1 mV, 4 mV and so on, because the two flip
* points lie a memory apart. A search that brackets nothing within the
* window, or takes more than 16 trials, prints no offset.
*
* On the 160 samples of the clean-clone CI run of commit 3ce4287 the
* bisection took 16 transients a run and this search 5 to 9, and no
* sample's offset moved by more than 0.098 mV (doc/core_study/costs.md).
*
* The offset is the mean of the two flip points and the memory the
* magnitude of their difference. With timing=1 (`signoff sim
* signoff/sar_core.toml comparator --at timing=1`) the decision time and
* charge come from a decision 1 mV above the offset made after a low
* decision forced 30 mV below it, with a 20 ns precharge between them.
* No row reads them, and the extracted core's current bench holds the
* comparator's charge, so the CI form (timing=0) leaves that run out.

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
* once halved the operating points' cost (doc/core_study/costs.md).
.option klu reltol=1e-4 noopiter

.control
* Values that must outlive an analysis's plot are kept in variables, and
* each trial's margin stays in the plot that linearize makes, named in
* lo_plot or hi_plot. The trials change the sources with alter, so the
* circuit is not reloaded between them.
let half = @vinn[dc]
set half = "$&half"
let supply = 2 * $half
set supply = "$&supply"
let timing_run = @vtiming[dc]
set timing_run = "$&timing_run"
set window = 0.2
set resolution = 0.0002
set aim = 0.00004
set saturation = $half
set most = 16
set bracketed = 1
alter vrelease pwl = [ 0 1 0.4n 1 0.5n 0 ]

foreach side 1 -1
  if $side > 0
    alter vforce dc = $supply
    alter vforceb dc = 0
    set step = 0.008
  else
    alter vforce dc = 0
    alter vforceb dc = $supply
    set step = 0.001
  end
  set share = 0.015625
  set target = 0
  set known_lo = 0
  set known_hi = 0
  set lo = 0
  set hi = 0
  set count = 0
  set searching = 1
  while $searching > 0

    * next input: the seeds, a step out, or an interpolation
    set fail = 0
    set seeded = 0
    if $count = 0
      set seeded = 1
      if $side > 0
        set trial = 0
      else
        set trial = "$first_lo"
      end
    end
    if $count = 1
      if $side < 0
        set seeded = 1
        set trial = "$first_hi"
      end
    end
    if $seeded = 0
      if $known_lo = 0
        let next = $hi - $step
        if next < -$window
          let next = -$window
        end
        if $hi <= -$window
          set fail = 1
        end
        set trial = "$&next"
        let step = 4 * $step
        set step = "$&step"
      else
        if $known_hi = 0
          let next = $lo + $step
          if next > $window
            let next = $window
          end
          if $lo >= $window
            set fail = 1
          end
          set trial = "$&next"
          let step = 4 * $step
          set step = "$&step"
        else

          * The 8.5 ns margins decide, so they are used where both are
          * below saturation, else those of the latest grid time before
          * 8.5 ns where both are. Where there is none, the 8.5 ns margins
          * are used all the same, which for resolved latch nodes gives
          * about the middle of the bracket.
          let estimate = $lo - ($hi - $lo) * $decided_lo / ($decided_hi - $decided_lo)
          if abs($decided_lo) >= $saturation or abs($decided_hi) >= $saturation
            let lower = {$lo_plot}.margin
            let upper = {$hi_plot}.margin
            let usable = (abs(lower) lt $saturation) * (abs(upper) lt $saturation) * (lower lt 0) * (upper gt 0) * ({$lo_plot}.time lt 8.45n)
            if vecmax(usable) > 0
              let latest = vecmax(usable * vector(length(lower)))
              set latest = "$&latest"
              let estimate = $lo - ($hi - $lo) * lower[$latest] / (upper[$latest] - lower[$latest])
            end
          end
          let width = $hi - $lo
          if width <= $resolution * 1.0001
            set flip = "$&estimate"
            set searching = 0
          end

          * past the estimate by a share of the bracket, so as to replace
          * its farther end; the share grows fourfold each time that end
          * stays
          let past = $share * width
          if past < $aim
            let past = $aim
          end
          if $hi - estimate > estimate - $lo
            let next = estimate + past
            set target = 1
          else
            let next = estimate - past
            set target = -1
          end
          if next <= $lo or next >= $hi
            let next = ($lo + $hi) / 2
          end
          set trial = "$&next"
        end
      end
    end
    if $fail > 0
      set bracketed = 0
      break
    end
    if $searching = 0
      break
    end
    if $count >= $most
      set bracketed = 0
      break
    end

    * one strobe from the precharged state
    let level = $half + $trial
    set level = "$&level"
    alter vinp pwl = [ 0 $level 25n $level 26n $level ]
    tran 0.2n 9n 0 1n
    let margin = v(xdut.right) - v(xdut.left)
    meas tran decided find margin at=8.5n
    set decided = "$&decided"
    linearize margin
    if $target * $decided > 0
      set share = 0.015625
    end
    if $target * $decided < 0
      let share = 4 * $share
      set share = "$&share"
    end
    set target = 0
    if $decided > 0
      if $known_hi = 0 or $trial < $hi
        set hi = "$trial"
        set hi_plot = "$curplot"
        set decided_hi = "$decided"
        set known_hi = 1
      end
    else
      if $known_lo = 0 or $trial > $lo
        set lo = "$trial"
        set lo_plot = "$curplot"
        set decided_lo = "$decided"
        set known_lo = 1
      end
    end
    let count = $count + 1
    set count = "$&count"
  end
  if $bracketed = 0
    break
  end
  if $side > 0
    set flip_high = "$flip"
    set first_lo = "$lo"
    set first_hi = "$hi"
    set trials_high = "$count"
  else
    set flip_low = "$flip"
    set trials_low = "$count"
  end
end

if $bracketed = 1
  let offset_mv = 1000 * ($flip_high + $flip_low) / 2
  let memory_mv = 1000 * abs($flip_high - $flip_low)
  set offset = "$&offset_mv"
  echo "offset_mv = $&offset_mv"
  echo "memory_mv = $&memory_mv"
  echo "trials_high = $trials_high"
  echo "trials_low = $trials_low"
else
  echo "search bracketed nothing: the flip point lies outside -200 mV to 200 mV, or a search took more than $most trials"
end

* one decision 1 mV above the offset, after a low decision
if $timing_run > 0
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
