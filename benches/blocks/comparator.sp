* comparator.sp
* ------------------------------------------------------------------------------
* comparator.sp    Comparator decisions, settling and offset
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tclk   = 4n       $ logic clock, 250 MHz
.param tfirst = 2n       $ first rising crossing of ck
.param tedge  = 100p
.param nedges = 5
.param nkick  = 6        $ decisions ahead of the shift's read
.param tgrid  = 1p
.param tstop  = {tfirst + nedges * tclk}

.csparam supply = {vdd}
.csparam vmid   = {vdd / 2}
.csparam tclk   = {tclk}
.csparam tfirst = {tfirst}
.csparam nedges = {nedges}
.csparam tedge  = {tedge}
.csparam tgrid  = {tgrid}
.csparam tstop  = {tstop}
.csparam nkick  = {nkick}

* ------------------------------------------------------------------------------
* Supply, clock and swap
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vck    rawck 0 pulse(0 {vdd} {tfirst - tedge / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
rck    rawck ck 50

vswap  rawswap 0 0
rswap  rawswap swap 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The decisions alternate the sign of the input just after every falling edge
* of ck, through a stiff source. The offset search holds the input through
* 10 kohm and 0.5 pF, a 5 ns section of the duty detector, which is the
* highest source impedance that the comparator sees.
vinp   srcp 0 pulse({vdd - 0.4} {vdd - 0.4} {tfirst + tclk / 2 + tedge} {tedge} {tedge} {tclk - tedge} {2 * tclk})
vinn   srcn 0 pulse({vdd - 0.4} {vdd - 0.4} {tfirst + tclk / 2 + tedge} {tedge} {tedge} {tclk - tedge} {2 * tclk})
rinp   srcp inp 1k
rinn   srcn inn 1k
cinp   inp 0 10f
cinn   inn 0 10f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

xdut   inp inn swap ck q vdd 0 comparator
cq     q 0 10f

.control
set num_threads=1

* Every vector that lasts from one run to the next is made before the first
* run, so that it stays in the constants plot.
let tflip = tfirst + tclk / 2 + tedge
let twidth = tclk - tedge
let tperiod = 2 * tclk
let tshort = tfirst + tclk
let decision_errors = 0
let decisions = 0
let settle = 0
let trips = vector(2)
let misses = 0
let lower = 0
let upper = 0
let trial = 0
let step = 0
let tread = tfirst + nkick * tclk - tedge
let tkick = tread + tedge / 2
let kick_shift = vector(4)
let held = 0
let kick_reads = 0
let kick_wrong = 0
let index = 0

* ------------------------------------------------------------------------------
* Decisions and settling
* ------------------------------------------------------------------------------

* The input is positive at the even rising edges and negative at the odd
* ones. Every decision after the first must move q exactly once between its
* own rising edge and the next. A doubled crossing counts as a wrong decision,
* and a wrong, missed or doubled one sets the settling time to a whole period.
* The first decision is judged by its level alone, because q starts from the
* balanced state of the set-reset latch.
foreach drop 0.3 0.4 0.5
  foreach state 0 1
    foreach size 0.001 0.008
      let level = $state * supply
      alter vswap dc = $&level
      let plus = supply - $drop + $size / 2
      let minus = supply - $drop - $size / 2
      alter @vinp[pulse] = [ $&plus $&minus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
      alter @vinn[pulse] = [ $&minus $&plus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
      tran $&tgrid $&tstop 0 20p
      linearize v(ck) v(q)

      let k = 0
      while k < nedges
        let tnominal = tfirst + k * tclk
        let ia = floor((tnominal - 0.5n) / tgrid + 0.5)
        let ib = floor((tnominal + 0.5n) / tgrid + 0.5)
        let seg = v(ck)[$&ia,$&ib]
        let above = floor(length(seg) * mean(seg gt vmid) + 0.5)
        let tclock = (ia + length(seg) - above - 0.5) * tgrid

        let ia = floor(tclock / tgrid + 0.5)
        let ib = ia + floor(tclk / tgrid + 0.5) - 1
        let seg = v(q)[$&ia,$&ib]
        let high = seg gt vmid
        let above = floor(length(high) * mean(high) + 0.5)
        let last = length(high) - 1
        let prev = last - 1
        let later = high[1,$&last]
        let earlier = high[0,$&prev]
        let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)

        let odd = k - 2 * floor(k / 2)
        let expected = abs(1 - odd - $state)
        let wrong = high[$&last] ne expected
        if k > 0
          if swaps > 1
            let wrong = 1
          end
          let delay = tclk
          if swaps = 1
            if wrong = 0
              if high[0] = 0
                let delay = (length(high) - above) * tgrid
              else
                let delay = above * tgrid
              end
            end
          end
          if delay > settle
            let settle = delay
          end
        end
        let decision_errors = decision_errors + wrong
        let decisions = decisions + 1
        let k = k + 1
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Offset, straight and swapped
* ------------------------------------------------------------------------------

* A bisection of the input difference from +-50 mV in ten steps. Each step
* reads the decision of the first rising edge at the second, and each state
* must first decide both ends of the range correctly.
alter rinp resistance = 10k
alter rinn resistance = 10k
alter cinp capacitance = 0.5p
alter cinn capacitance = 0.5p
foreach state 0 1
  let level = $state * supply
  alter vswap dc = $&level
  let lower = -0.05
  let upper = 0.05
  let step = 0
  while step < 12
    if step = 0
      let trial = upper
    end
    if step = 1
      let trial = lower
    end
    if step > 1
      let trial = (lower + upper) / 2
    end
    let plus = supply - 0.4 + trial / 2
    let minus = supply - 0.4 - trial / 2
    alter @vinp[pulse] = [ $&plus $&plus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
    alter @vinn[pulse] = [ $&minus $&minus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
    tran $&tgrid $&tshort 0 20p
    let level = v(q)[length(v(q)) - 1]
    let up = abs((level gt vmid) - $state)
    if step = 0
      if up = 0
        let misses = misses + 1
      end
    end
    if step = 1
      if up = 1
        let misses = misses + 1
      end
    end
    if step > 1
      if up = 1
        let upper = trial
      else
        let lower = trial
      end
    end
    let step = step + 1
  end
  let trips[$state] = (lower + upper) / 2
end

* ------------------------------------------------------------------------------
* Shift left at the pins by the last decision
* ------------------------------------------------------------------------------

* 3 mV above and below the trip point that the offset search found in each
* swap state is held through the same 10 kohm and 0.5 pF, so that a sample's
* own offset cannot turn the decisions. The shift is the pin difference just
* before the rising edge that follows nkick decisions, less the difference of
* the sources. Each read starts from a value that no pin difference can take,
* because a failed meas keeps its old value.
foreach state 0 1
  let level = $state * supply
  alter vswap dc = $&level
  foreach side 0.003 -0.003
    let held = trips[$state] + $side
    let plus = supply - 0.4 + held / 2
    let minus = supply - 0.4 - held / 2
    alter @vinp[pulse] = [ $&plus $&plus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
    alter @vinn[pulse] = [ $&minus $&minus $&tflip $&tedge $&tedge $&twidth $&tperiod ]
    set tread_at = $&tread
    tran $&tgrid $&tkick 0 20p
    let pins = v(inp) - v(inn) - v(srcp) + v(srcn)
    let pins_read = 10
    let q_read = 10
    meas tran pins_read find pins at=$tread_at
    meas tran q_read find v(q) at=$tread_at
    if abs(pins_read) < 1
      let kick_reads = kick_reads + 1
    end
    let expected = abs(($side gt 0) - $state)
    if abs(q_read) < 10
      if (q_read gt vmid) ne expected
        let kick_wrong = kick_wrong + 1
      end
    else
      let kick_wrong = kick_wrong + 1
    end
    let kick_shift[$&index] = pins_read
    let index = index + 1
  end
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

* The swapped search trips at minus the offset, so the mean of the two trips
* is what the loops' two searches leave behind.
let settle_ns = floor(1e4 * settle / 1n + 0.5) / 1e4
let offset_mv = floor(1e5 * trips[0] + 0.5) / 100
let offset_swapped_mv = floor(1e5 * trips[1] + 0.5) / 100
let swap_residual_mv = floor(1e5 * (trips[0] + trips[1]) / 2 + 0.5) / 100

* the larger of the two swap states, with its sign
let high = kick_shift[0]
if abs(kick_shift[2]) > abs(high)
  let high = kick_shift[2]
end
let low = kick_shift[1]
if abs(kick_shift[3]) > abs(low)
  let low = kick_shift[3]
end
let kick_shift_high_mv = floor(1e7 * high + 0.5) / 1e4
let kick_shift_low_mv = floor(1e7 * low + 0.5) / 1e4
echo "source = schematic"
echo decision_errors = $&decision_errors
echo decisions = $&decisions
echo settle_ns = $&settle_ns
echo offset_mv = $&offset_mv
echo offset_swapped_mv = $&offset_swapped_mv
echo swap_residual_mv = $&swap_residual_mv
echo offset_range_misses = $&misses
echo kick_shift_high_mv = $&kick_shift_high_mv
echo kick_shift_low_mv = $&kick_shift_low_mv
echo kick_reads = $&kick_reads
echo kick_wrong_decisions = $&kick_wrong
if misses > 0
  echo an offset search found an end of its range decided the wrong way
  quit 1
end
if kick_reads < 4
  echo a read of the pins ahead of the edge found no value
  quit 1
end
if kick_wrong > 0
  echo a decision ahead of the read disagreed with the held input
  quit 1
end
rusage time
.endc

.end
