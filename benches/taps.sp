* taps.sp
* ------------------------------------------------------------------------------
* taps.sp    Tap order of tap_retime behind the clock tree
* ------------------------------------------------------------------------------

.include circuits/levels/clock_tree.spice
.include circuits/levels/tap_retime.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tui     = 250p
.param tbit    = 500p     $ one E or O bit, one 2 GHz period
.param tclk    = 100p     $ bench clock rising crossing
.param tedge   = 40p
.param ttree   = 120p     $ clock_tree delay at tt, set once and kept at every corner
.param teo     = {tclk + ttree}
.param slot_e  = 12       $ E bit that carries the even one
.param slot_o  = 24       $ O bit that carries the odd one
.param tstop   = 15n

.csparam tui    = {tui}
.csparam tbit   = {tbit}
.csparam teo    = {teo}
.csparam slot_e = {slot_e}
.csparam slot_o = {slot_o}
.csparam tstop  = {tstop}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
iref    vdd ibias 100u
rref    vdd ibias 1meg
xbias   ibias vbn vbn_drv vdd 0 bias_gen

* ------------------------------------------------------------------------------
* Clocks, C-class, through 200 ohm
* ------------------------------------------------------------------------------

.param chigh = {vdd - 0.2}
.param clow  = {vdd - 0.6}

v2gp src2gp 0 pulse({clow} {chigh} {tclk - tedge / 2} {tedge} {tedge} {tbit / 2 - tedge} {tbit})
v2gn src2gn 0 pulse({chigh} {clow} {tclk - tedge / 2} {tedge} {tedge} {tbit / 2 - tedge} {tbit})
v1gp src1gp 0 pulse({clow} {chigh} {tclk - tedge / 2} {tedge} {tedge} {tbit - tedge} {2 * tbit})
v1gn src1gn 0 pulse({chigh} {clow} {tclk - tedge / 2} {tedge} {tedge} {tbit - tedge} {2 * tbit})
r2gp src2gp ck2g_ip 200
r2gn src2gn ck2g_in 200
r1gp src1gp ck1g_ip 200
r1gn src1gn ck1g_in 200

* corrector at code 128
vcode7 code7 0 {vdd}
vcode0 code0 0 0
xtree ck2g_ip ck2g_in ck1g_ip ck1g_in code7 code0 code0 code0 code0 code0 code0 code0
+ ck2gp ck2gn ck1gp ck1gn vbn vdd 0 clock_tree

* clock pins of a 4:2 stage (ten latches, two selectors) and its wire
cck1gp ck1gp 0 270f
cck1gn ck1gn 0 270f

* ------------------------------------------------------------------------------
* E and O, D-class, one set bit each, through a selector load of 400 ohm
* ------------------------------------------------------------------------------

* Each bit edge sits on a rising edge at the tap_retime clock pins, half a
* period away from the falling edge that captures it.
.param dhigh = {vdd}
.param dlow  = {vdd - 0.4}
.param te1   = {teo + slot_e * tbit - tedge / 2}
.param to1   = {teo + slot_o * tbit - tedge / 2}

vep srcep 0 pwl(0 {dlow} {te1} {dlow} {te1 + tedge} {dhigh} {te1 + tbit} {dhigh} {te1 + tbit + tedge} {dlow})
ven srcen 0 pwl(0 {dhigh} {te1} {dhigh} {te1 + tedge} {dlow} {te1 + tbit} {dlow} {te1 + tbit + tedge} {dhigh})
vop srcop 0 pwl(0 {dlow} {to1} {dlow} {to1 + tedge} {dhigh} {to1 + tbit} {dhigh} {to1 + tbit + tedge} {dlow})
von srcon 0 pwl(0 {dhigh} {to1} {dhigh} {to1 + tedge} {dlow} {to1 + tbit} {dlow} {to1 + tbit + tedge} {dhigh})
rep srcep ep 400
ren srcen en 400
rop srcop op 400
ron srcon on 400
cep ep 0 25f
cen en 0 25f
cop op 0 25f
con on 0 25f

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------

xtaps ep en op on ck2gp ck2gn prep pren mainp mainn postp postn vbn vdd 0 tap_retime

* predriver input (40 fF until the driver reports its own) and 20 fF of wire
cprep  prep  0 60f
cpren  pren  0 60f
cmainp mainp 0 60f
cmainn mainn 0 60f
cpostp postp 0 60f
cpostn postn 0 60f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p $&tstop

let vpre  = v(prep) - v(pren)
let vmain = v(mainp) - v(mainn)
let vpost = v(postp) - v(postn)
let vtree_in  = v(ck2g_ip) - v(ck2g_in)
let vtree_out = v(ck2gp) - v(ck2gn)
linearize vpre vmain vpost vtree_in vtree_out

* clock_tree delay: rising differential crossing at the tree input to the
* next rising crossing at the tap_retime clock pins, after start-up
meas tran tree_in  when vtree_in=0  rise=1 from=5n
meas tran tree_out when vtree_out=0 rise=1 from=tree_in
let clock_tree_delay_ps = (tree_out - tree_in) * 1e12

* Each set bit leaves pre, main and post in the three UIs after the rising
* edge that follows its capture. A window opens one E bit before the set bit
* arrives and lasts ten UIs, all zeros apart from the three pulses, so every
* crossing below exists when the retiming works.
let windows = vector(2)
let windows[0] = teo + (slot_e - 1) * tbit
let windows[1] = teo + (slot_o - 1) * tbit
let span = 5 * tbit

let worst_pre_main = 1
let worst_main_post = 1
let order_errors = 0
let dt = 1p

let event = 0
while event < 2
  let wstart = windows[event]
  let wstop  = wstart + span

  * rising differential zero crossings of pre, main and post
  meas tran trise_pre  when vpre=0  rise=1 from=$&wstart to=$&wstop
  meas tran trise_main when vmain=0 rise=1 from=$&wstart to=$&wstop
  meas tran trise_post when vpost=0 rise=1 from=$&wstart to=$&wstop
  let pre_main  = (trise_main - trise_pre) / tui
  let main_post = (trise_post - trise_main) / tui
  if abs(pre_main - 1) > abs(worst_pre_main - 1)
    let worst_pre_main = pre_main
  end
  if abs(main_post - 1) > abs(worst_main_post - 1)
    let worst_main_post = main_post
  end
  if abs(pre_main - 1) > 0.25
    let order_errors = order_errors + 1
  end
  if abs(main_post - 1) > 0.25
    let order_errors = order_errors + 1
  end
  let event = event + 1
end

* Crossing counts and high times come from the 1 ps grid of each window, so
* a missing or extra pulse is counted instead of voiding the run.
let event = 0
while event < 2
  let first = floor((windows[event] - time[0]) / dt)
  let last  = first + floor(span / dt)
  let tap = 0
  while tap < 3
    if tap = 0
      let wave = vpre[first,last] gt 0
    end
    if tap = 1
      let wave = vmain[first,last] gt 0
    end
    if tap = 2
      let wave = vpost[first,last] gt 0
    end
    let count = length(wave)
    let steps = wave[1,count-1] - wave[0,count-2]
    let rises = mean(steps gt 0.5) * (count - 1)
    let falls = mean(steps lt -0.5) * (count - 1)
    let width = mean(wave) * count * dt / tui
    let order_errors = order_errors + abs(rises - 1) + abs(falls - 1)
    if abs(width - 1) > 0.25
      let order_errors = order_errors + 1
    end
    let tap = tap + 1
  end
  let event = event + 1
end

let tap_pre_to_main_ui  = worst_pre_main
let tap_main_to_post_ui = worst_main_post
let tap_order_errors    = order_errors
echo "source = schematic"
echo "bits_simulated = 60"
print clock_tree_delay_ps
print tap_pre_to_main_ui
print tap_main_to_post_ui
print tap_order_errors
rusage time
.endc

.end
