* tia levels from its blocks: the DC loop is broken at x1, a gate node
.include block.inc

vbias vdd_bias 0 {vdd}
vblock vdd_block 0 {vdd}
vload vdd_load 0 {vdd}
iref vdd_bias iref 100u
vx1 x1 0 0.6
xgain vdd_bias vdd_block vdd_load x1 x1 x2a x2b outa outb block_gain
vsensea outa fba 0
vsenseb outb fbb 0
xfeedback fba fbb ina inb block_feedback
xinput vdd_bias vdd_block vdd_load iref ina inb x1a x1b block_input

.control
* SECANT ON THE X1 LEVEL
* Each op makes a plot of its own, so the search keeps its vectors in const.
setplot const
let guess = 0.55
let last_guess = 0
let last_miss = 0
let miss = 1
let count = 0
while count lt 30
  alter vx1 dc = guess
  op
  set run = $curplot
  setplot const
  let miss = ({$run}.v(x1a) + {$run}.v(x1b)) / 2 - guess
  if abs(miss) lt 1e-7
    break
  end
  if count eq 0
    let step = 0.2
  else
    let step = -miss * (guess - last_guess) / (miss - last_miss)
  end
  let last_guess = guess
  let last_miss = miss
  let guess = guess + step
  let count = count + 1
end
if abs(miss) ge 1e-7
  echo "ERROR: the levels did not settle in 30 steps, x1 misses by $&miss V"
  quit 1
end

* LEVELS
setplot $run
let vin_v = (v(ina) + v(inb)) / 2
let vx1_v = const.guess
let vx2_v = (v(x2a) + v(x2b)) / 2
let vout_v = (v(outa) + v(outb)) / 2
let ifb_ua = 1e6 * (i(vsensea) + i(vsenseb)) / 2
echo "vin_v = $&vin_v"
echo "vx1_v = $&vx1_v"
echo "vx2_v = $&vx2_v"
echo "vout_v = $&vout_v"
echo "ifb_ua = $&ifb_ua"
echo "steps = $&const.count"
.endc
.end
