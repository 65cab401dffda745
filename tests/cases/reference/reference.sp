* reference.sp
* ------------------------------------------------------------------------------
* reference.sp    Frozen CMOS 16:4 deck that sets the CPU unit
* ------------------------------------------------------------------------------

* Frozen at commit ab6a9a0 and never edited. CI times this deck in every
* run, and 23 times its CPU seconds (R) is L, the unit of the CPU budget.
* A change here would move L and every share measured in it.
* It is the CMOS block deck at tt, with the header, cells and level that
* signoff gave it at that commit.

.include header.spice
.include cells.spice
.include ser16to4.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tfirst   = 2n       $ first rising edge of ck250
.param tword    = 4n
.param tedge    = 100p
.param phase500 = 1.26n    $ ck500 rising edge after the ck250 rising edge, set once at tt
.param tsample  = 1.01n    $ slot 0 sampling point (ck1g rising) after the capturing ck500 edge, set once at tt
.param tgrid    = 1p
.param tstop    = 64n

.csparam vmid     = {vdd / 2}
.csparam tfirst   = {tfirst}
.csparam tword    = {tword}
.csparam phase500 = {phase500}
.csparam tsample  = {tsample}
.csparam tgrid    = {tgrid}
.csparam tstop    = {tstop}

* ------------------------------------------------------------------------------
* Words, bit 0 first
* ------------------------------------------------------------------------------

* Word n leaves its source at the falling edge of ck250 that precedes the
* rising edge tfirst + (n + 1) * tword, which captures it.
.param word0  = 0        $ 0x0000  all zeros
.param word1  = 32       $ 0x0020  bit 5 alone
.param word2  = 19755    $ 0x4D2B  mixed
.param word3  = 255      $ 0x00FF  16:8 outputs toggle on both ck250 edges
.param word4  = 255
.param word5  = 65280    $ 0xFF00
.param word6  = 65280
.param word7  = 65535    $ 0xFFFF  settled high
.param word8  = 3855     $ 0x0F0F  every stream alternates
.param word9  = 3855
.param word10 = 3855
.param word11 = 3855
.param word12 = 61680    $ 0xF0F0
.param word13 = 0        $ settled low

.func bit(word, k) {floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1))}

.subckt word_bit pin k=0
.param t0 = {tfirst + tword / 2 - tedge / 2}
vword raw 0 pwl(0 0
+ {t0 +  0 * tword} 0                          {t0 +  0 * tword + tedge} {vdd * bit(word0, k)}
+ {t0 +  1 * tword} {vdd * bit(word0, k)}      {t0 +  1 * tword + tedge} {vdd * bit(word1, k)}
+ {t0 +  2 * tword} {vdd * bit(word1, k)}      {t0 +  2 * tword + tedge} {vdd * bit(word2, k)}
+ {t0 +  3 * tword} {vdd * bit(word2, k)}      {t0 +  3 * tword + tedge} {vdd * bit(word3, k)}
+ {t0 +  4 * tword} {vdd * bit(word3, k)}      {t0 +  4 * tword + tedge} {vdd * bit(word4, k)}
+ {t0 +  5 * tword} {vdd * bit(word4, k)}      {t0 +  5 * tword + tedge} {vdd * bit(word5, k)}
+ {t0 +  6 * tword} {vdd * bit(word5, k)}      {t0 +  6 * tword + tedge} {vdd * bit(word6, k)}
+ {t0 +  7 * tword} {vdd * bit(word6, k)}      {t0 +  7 * tword + tedge} {vdd * bit(word7, k)}
+ {t0 +  8 * tword} {vdd * bit(word7, k)}      {t0 +  8 * tword + tedge} {vdd * bit(word8, k)}
+ {t0 +  9 * tword} {vdd * bit(word8, k)}      {t0 +  9 * tword + tedge} {vdd * bit(word9, k)}
+ {t0 + 10 * tword} {vdd * bit(word9, k)}      {t0 + 10 * tword + tedge} {vdd * bit(word10, k)}
+ {t0 + 11 * tword} {vdd * bit(word10, k)}     {t0 + 11 * tword + tedge} {vdd * bit(word11, k)}
+ {t0 + 12 * tword} {vdd * bit(word11, k)}     {t0 + 12 * tword + tedge} {vdd * bit(word12, k)}
+ {t0 + 13 * tword} {vdd * bit(word12, k)}     {t0 + 13 * tword + tedge} {vdd * bit(word13, k)})
rsource raw pin 100
.ends word_bit

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdut    vdd_dut   0  {vdd}
vconv   vdd_conv  0  {vdd}
vbench  vdd_bench 0  {vdd}

vck250  raw250 0 pulse(0 {vdd} {tfirst - tedge / 2} {tedge} {tedge} {tword / 2 - tedge} {tword})
rck250  raw250 ck250 50
vck500  raw500 0 pulse(0 {vdd} {tfirst + phase500 - tword / 2 - tedge / 2} {tedge} {tedge} {tword / 4 - tedge} {tword / 2})
rck500  raw500 ck500 50

* 1 GHz clock at clock-class levels, for the load latches
vck1gp  raw1gp 0 pulse({vdd - 0.9} {vdd - 0.5} {tfirst + phase500 + tsample - tword / 4 - tedge / 2} {tedge} {tedge} {tword / 8 - tedge} {tword / 4})
rck1gp  raw1gp ck1gp 50
vck1gn  raw1gn 0 pulse({vdd - 0.5} {vdd - 0.9} {tfirst + phase500 + tsample - tword / 4 - tedge / 2} {tedge} {tedge} {tword / 8 - tedge} {tword / 4})
rck1gn  raw1gn ck1gn 50

xbit0   d0  word_bit k=0
xbit1   d1  word_bit k=1
xbit2   d2  word_bit k=2
xbit3   d3  word_bit k=3
xbit4   d4  word_bit k=4
xbit5   d5  word_bit k=5
xbit6   d6  word_bit k=6
xbit7   d7  word_bit k=7
xbit8   d8  word_bit k=8
xbit9   d9  word_bit k=9
xbit10  d10 word_bit k=10
xbit11  d11 word_bit k=11
xbit12  d12 word_bit k=12
xbit13  d13 word_bit k=13
xbit14  d14 word_bit k=14
xbit15  d15 word_bit k=15

* vbn_cml from bias_gen on the bench reference
iref    vdd_bench ibias 100u
xbias   ibias vbn vbn_drv vdd_bench 0 bias_gen

* ------------------------------------------------------------------------------
* Tree and converters
* ------------------------------------------------------------------------------

xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck250 ck500 q0 q1 q2 q3 vdd_dut 0 ser16to4

xconv0  q0 yp0 yn0 vbn vdd_conv 0 cmos2cml
xconv1  q1 yp1 yn1 vbn vdd_conv 0 cmos2cml
xconv2  q2 yp2 yn2 vbn vdd_conv 0 cmos2cml
xconv3  q3 yp3 yn3 vbn vdd_conv 0 cmos2cml

* ------------------------------------------------------------------------------
* Retiming latches and wire loads
* ------------------------------------------------------------------------------

* The master of each 1 GHz retiming flip-flop is open while ck1g is low, as
* in ser4to2, and captures at the rising edge placed tsample after ck500.
xload0  yp0 yn0 ck1gn ck1gp hold0p hold0n vbn vdd_bench 0 cml_latch
xload1  yp1 yn1 ck1gn ck1gp hold1p hold1n vbn vdd_bench 0 cml_latch
xload2  yp2 yn2 ck1gn ck1gp hold2p hold2n vbn vdd_bench 0 cml_latch
xload3  yp3 yn3 ck1gn ck1gp hold3p hold3n vbn vdd_bench 0 cml_latch

cwire_p0  yp0 0 15f
cwire_n0  yn0 0 15f
cwire_p1  yp1 0 15f
cwire_n1  yn1 0 15f
cwire_p2  yp2 0 15f
cwire_n2  yn2 0 15f
cwire_p3  yp3 0 15f
cwire_n3  yn3 0 15f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran $&tgrid $&tstop 0 20p

linearize v(ck250) v(ck500) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xdut.half0) v(xdut.half1) v(xdut.half2) v(xdut.half3)
+ v(xdut.half4) v(xdut.half5) v(xdut.half6) v(xdut.half7)
+ v(q0) v(q1) v(q2) v(q3) v(yp0) v(yn0) v(yp1) v(yn1) v(yp2) v(yn2) v(yp3) v(yn3)
+ i(vdut) i(vconv)

let diff0 = v(yp0) - v(yn0)
let diff1 = v(yp1) - v(yn1)
let diff2 = v(yp2) - v(yn2)
let diff3 = v(yp3) - v(yn3)
let tbit = tword / 4
let misses = 0

* Each crossing is found in a window that should hold exactly one edge. The
* count of grid samples above the threshold places the edge to one grid step,
* and a window with no edge or with more than one counts as a miss.

* ------------------------------------------------------------------------------
* 16:8 clock to output, words 4 and 6, both ck250 edges
* ------------------------------------------------------------------------------

let sum250 = 0
let min250 = 1
let max250 = -1
let count250 = 0
foreach half 0 1 4 5
  let tclock = tfirst + 5 * tword + $half * tword / 2
  let ia = floor((tclock - 0.5n) / tgrid + 0.5)
  let ib = floor((tclock + 0.5n) / tgrid + 0.5)
  let seg = v(ck250)[$&ia,$&ib]
  let high = seg gt vmid
  let above = floor(length(high) * mean(high) + 0.5)
  let last = length(seg) - 1
  let prev = last - 1
  let later = high[1,$&last]
  let earlier = high[0,$&prev]
  let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
  if swaps <> 1
    let misses = misses + 1
  end
  if high[0] = 0
    let tref = (ia + length(seg) - above - 0.5) * tgrid
  else
    let tref = (ia + above - 0.5) * tgrid
  end
  foreach k 0 1 2 3 4 5 6 7
    let ia = floor(tclock / tgrid + 0.5)
    let ib = floor((tclock + 1.9n) / tgrid + 0.5)
    let seg = v(xdut.half$k)[$&ia,$&ib]
    let high = seg gt vmid
    let above = floor(length(high) * mean(high) + 0.5)
    let last = length(seg) - 1
    let prev = last - 1
    let later = high[1,$&last]
    let earlier = high[0,$&prev]
    let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
    if swaps <> 1
      let misses = misses + 1
    end
    if high[0] = 0
      let tout = (ia + length(seg) - above - 0.5) * tgrid
    else
      let tout = (ia + above - 0.5) * tgrid
    end
    let delay = tout - tref
    let sum250 = sum250 + delay
    let count250 = count250 + 1
    if delay < min250
      let min250 = delay
    end
    if delay > max250
      let max250 = delay
    end
  end
end

* ------------------------------------------------------------------------------
* 8:4 and converter delays, word 9, both ck500 edges
* ------------------------------------------------------------------------------

let sum500 = 0
let min500 = 1
let max500 = -1
let sumcml = 0
let count500 = 0
foreach edge 0 1 2 3
  let tclock = tfirst + 10 * tword + phase500 + $edge * tbit
  let ia = floor((tclock - 0.3n) / tgrid + 0.5)
  let ib = floor((tclock + 0.3n) / tgrid + 0.5)
  let seg = v(ck500)[$&ia,$&ib]
  let high = seg gt vmid
  let above = floor(length(high) * mean(high) + 0.5)
  let last = length(seg) - 1
  let prev = last - 1
  let later = high[1,$&last]
  let earlier = high[0,$&prev]
  let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
  if swaps <> 1
    let misses = misses + 1
  end
  if high[0] = 0
    let tref = (ia + length(seg) - above - 0.5) * tgrid
  else
    let tref = (ia + above - 0.5) * tgrid
  end
  foreach j 0 1 2 3
    let ia = floor(tclock / tgrid + 0.5)
    let ib = floor((tclock + 0.95n) / tgrid + 0.5)
    let seg = v(q$j)[$&ia,$&ib]
    let high = seg gt vmid
    let above = floor(length(high) * mean(high) + 0.5)
    let last = length(seg) - 1
    let prev = last - 1
    let later = high[1,$&last]
    let earlier = high[0,$&prev]
    let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
    if swaps <> 1
      let misses = misses + 1
    end
    if high[0] = 0
      let tout = (ia + length(seg) - above - 0.5) * tgrid
    else
      let tout = (ia + above - 0.5) * tgrid
    end
    let delay = tout - tref
    let sum500 = sum500 + delay
    let count500 = count500 + 1
    if delay < min500
      let min500 = delay
    end
    if delay > max500
      let max500 = delay
    end

    let signal = diff$j
    let seg = signal[$&ia,$&ib]
    let high = seg gt 0
    let above = floor(length(high) * mean(high) + 0.5)
    let later = high[1,$&last]
    let earlier = high[0,$&prev]
    let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
    if swaps <> 1
      let misses = misses + 1
    end
    if high[0] = 0
      let tcml = (ia + length(seg) - above - 0.5) * tgrid
    else
      let tcml = (ia + above - 0.5) * tgrid
    end
    let sumcml = sumcml + tcml - tout
  end
end

* ------------------------------------------------------------------------------
* Bit order, every word
* ------------------------------------------------------------------------------

* The expected bit is read at the input pin at its capturing ck250 edge. Bit
* k leaves on stream k mod 4 in slot k div 4, sampled at a fixed offset from
* its capturing ck500 edge.
let errors = 0
let checked = 0
let word = 0
while word < 14
  let tcapture = tfirst + (word + 1) * tword
  let icapture = floor(tcapture / tgrid + 0.5)
  foreach s 0 1 2 3
    foreach j 0 1 2 3
      let k = $j + 4 * $s
      let sent = v(d$&k)[$&icapture] gt vmid
      let isample = floor((tcapture + phase500 + tsample + $s * tbit) / tgrid + 0.5)
      let signal = diff$j
      let left = signal[$&isample] gt 0
      if sent <> left
        let errors = errors + 1
      end
      let checked = checked + 1
    end
  end
  let word = word + 1
end

* ------------------------------------------------------------------------------
* Duty and swing at the converters
* ------------------------------------------------------------------------------

* Duty is taken over six whole periods of the 1010 pattern of words 9 to 11,
* starting at the rising crossing of word 9.
let worstduty = 50
foreach j 0 1 2 3
  let tclock = tfirst + 10 * tword + phase500
  let ia = floor(tclock / tgrid + 0.5)
  let ib = floor((tclock + 0.95n) / tgrid + 0.5)
  let signal = diff$j
  let seg = signal[$&ia,$&ib]
  let high = seg gt 0
  let above = floor(length(high) * mean(high) + 0.5)
  let last = length(seg) - 1
  let prev = last - 1
  let later = high[1,$&last]
  let earlier = high[0,$&prev]
  let swaps = floor(length(later) * mean(abs(later - earlier)) + 0.5)
  if swaps <> 1
    let misses = misses + 1
  end
  if high[0] <> 0
    let misses = misses + 1
  end
  let istart = ia + length(seg) - above
  let istop = istart + floor(6 * 2 * tbit / tgrid + 0.5) - 1
  let seg = signal[$&istart,$&istop]
  let duty = 100 * mean(seg gt 0)
  if abs(duty - 50) > abs(worstduty - 50)
    let worstduty = duty
  end
end

* High levels after the 0xFFFF word, low levels at the end of the last word.
* Both are read a quarter bit after the sampling point, away from the
* kickback of the load latches at the ck1g edges.
let swing = 2
foreach j 0 1 2 3
  let ihigh = floor((tfirst + 9 * tword + phase500 + tsample + tbit / 4) / tgrid + 0.5)
  let ilow = floor((tfirst + 14 * tword + phase500 + tsample + 3.25 * tbit) / tgrid + 0.5)
  let swingp = v(yp$j)[$&ihigh] - v(yp$j)[$&ilow]
  let swingn = v(yn$j)[$&ilow] - v(yn$j)[$&ihigh]
  if swingp < swing
    let swing = swingp
  end
  if swingn < swing
    let swing = swingn
  end
end

* ------------------------------------------------------------------------------
* Supply, thirteen whole words
* ------------------------------------------------------------------------------

let ia = floor((tfirst + tword) / tgrid + 0.5)
let ib = floor((tfirst + 14 * tword) / tgrid + 0.5) - 1
let seg = i(vdut)[$&ia,$&ib]
let treesupply = -1e6 * mean(seg)
let seg = i(vconv)[$&ia,$&ib]
let convsupply = -1e6 * mean(seg)
let supply = treesupply + convsupply

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

* delays are the mean and the spread over every measured edge
let t250 = floor(1e13 * sum250 / count250 + 0.5) / 10
let spread250 = floor(1e13 * (max250 - min250) + 0.5) / 10
let t500 = floor(1e13 * sum500 / count500 + 0.5) / 10
let spread500 = floor(1e13 * (max500 - min500) + 0.5) / 10
let tconv = floor(1e13 * sumcml / count500 + 0.5) / 10
let swing = floor(1000 * swing + 0.5) / 1000
let worstduty = floor(100 * worstduty + 0.5) / 100
let supply = floor(supply + 0.5)
let treesupply = floor(treesupply + 0.5)
let convsupply = floor(convsupply + 0.5)
echo order_errors = $&errors
echo bits_checked = $&checked
echo cml_swing_v = $&swing
echo cml_duty_pct = $&worstduty
echo t250_to_q8_ps = $&t250
echo t250_to_q8_spread_ps = $&spread250
echo t500_to_q4_ps = $&t500
echo t500_to_q4_spread_ps = $&spread500
echo cml_delay_ps = $&tconv
echo supply_ua = $&supply
echo tree_supply_ua = $&treesupply
echo converter_supply_ua = $&convsupply
echo measure_misses = $&misses
if misses > 0
  echo a crossing window held no edge or more than one
  quit 1
end
rusage time
.endc

.end
