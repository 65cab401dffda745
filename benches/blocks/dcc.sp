* dcc.sp
* ------------------------------------------------------------------------------
* dcc.sp    Corrector duty against code at 2 GHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, bias and the 50 % input clock
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
iref    vdd ibias 100u
rref    vdd ibias 1meg
xbias   ibias vbn vbn_drv vdd 0 bias_gen
cvbn    vbn 0 0.8p

.param chigh = {vdd - 0.2}
.param clow  = {vdd - 0.6}
vckp srcp 0 pulse({clow} {chigh} 0 40p 40p 210p 500p)
vckn srcn 0 pulse({chigh} {clow} 0 40p 40p 210p 500p)
rckp srcp ckip 500
rckn srcn ckin 500
xin ckip ckin ip in vbn vdd 0 cml_clkbuf

* ------------------------------------------------------------------------------
* Corrector on its code pins, loaded by the first buffers of the tree
* ------------------------------------------------------------------------------

.param c7=1 c6=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
vcode7 k7 0 {c7 * vdd}
vcode6 k6 0 {c6 * vdd}
vcode5 k5 0 {c5 * vdd}
vcode4 k4 0 {c4 * vdd}
vcode3 k3 0 {c3 * vdd}
vcode2 k2 0 {c2 * vdd}
vcode1 k1 0 {c1 * vdd}
vcode0 k0 0 {c0 * vdd}
rcode7 k7 code7 1k
rcode6 k6 code6 1k
rcode5 k5 code5 1k
rcode4 k4 code4 1k
rcode3 k3 code3 1k
rcode2 k2 code2 1k
rcode1 k1 code1 1k
rcode0 k0 code0 1k

xdcc ip in op on code7 code6 code5 code4 code3 code2 code1 code0 vbn vdd 0 dcc
xload1 op on l1p l1n vbn vdd 0 cml_clkbuf
xload2 op on l2p l2n vbn vdd 0 cml_clkbuf
cwirep op 0 10f
cwiren on 0 10f

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* The codes are both ends, the middle and both sides of every carry of the
* upper four bits, where a binary DAC shows its largest step.
.control
set num_threads=1
let codes = vector(35)
compose codes values 0 1 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 129 143 144 159 160 175 176 191 192 207 208 223 224 239 240 254 255
let duty = vector(35)
let missed = 0
let index = 0
while index < 35
  let code = codes[index]
  let rest = code
  let bit7 = floor(rest / 128)
  let rest = rest - 128 * bit7
  let bit6 = floor(rest / 64)
  let rest = rest - 64 * bit6
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alterparam c7 = $&bit7
  alterparam c6 = $&bit6
  alterparam c5 = $&bit5
  alterparam c4 = $&bit4
  alterparam c3 = $&bit3
  alterparam c2 = $&bit2
  alterparam c1 = $&bit1
  alterparam c0 = $&bit0
  reset
  tran 0.5p 6n
  let out = v(op) - v(on)

  * A measure that finds no edge keeps its old value, so each starts at -1.
  let rise_a = -1
  let rise_b = -1
  let fall_a = -1
  let fall_b = -1
  meas tran rise_a when out=0 rise=3
  meas tran rise_b when out=0 rise=9
  meas tran fall_a when out=0 fall=1 from=rise_a
  meas tran fall_b when out=0 fall=1 from=rise_b
  let period = (rise_b - rise_a) / 6
  if rise_a < 0 | rise_b < 0 | fall_a < 0 | fall_b < 0
    let missed = missed + 1
  else
    if abs(period - 500p) > 5p
      let missed = missed + 1
    end
  end
  let duty[index] = ((fall_a - rise_a) + (fall_b - rise_b)) / 2 / period * 100
  let index = index + 1
end

* largest step between neighbouring codes
let step_max_pct = 0
let index = 0
while index < 34
  if codes[index + 1] - codes[index] = 1
    let step = abs(duty[index + 1] - duty[index])
    if step > step_max_pct
      let step_max_pct = step
    end
  end
  let index = index + 1
end

let duty_code0_pct = duty[0]
let duty_code128_pct = duty[17]
let duty_code255_pct = duty[34]
* a code without a whole clock leaves every figure out, so the rows fail
echo "source = schematic"
if missed > 0
  echo "dcc: $&missed codes without a clock of 500 ps"
else
  print duty_code0_pct
  print duty_code128_pct
  print duty_code255_pct
  print step_max_pct
end
rusage time
.endc
.end
