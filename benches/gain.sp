* tia_gain loaded by tia_follower: stage gain and x2 pole
.include cells/tia_bias.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xgain vdd 0 x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd 0 x2a x2b outa outb nfol tia_follower

* DRIVE
vx1 x1cm 0 0.65
ex1a x1a x1cm vin 0 0.5
ex1b x1b x1cm vin 0 -0.5
vin vin 0 dc 0 ac 1

* LOADS
* the feedback resistor returns to the input node, an AC ground at the input level
rla outa vret 250
rlb outb vret 250
cla outa vret 100f
clb outb vret 100f
rfa outa vret 800
rfb outb vret 800
vret vret 0 0.33

.control
* input level that puts x2 where the bias replica expects it
let x1 = 0.65
repeat 8
  alter vx1 dc = x1
  op
  let err = (v(x2a) + v(x2b)) / 2 - v(xbias.x2_level)
  let x1 = x1 + err / 4
  alter vret dc = v(xbias.out_level)
end
alter vx1 dc = x1
op
let i2_ma = 0
let i2_ma = i2_ma + @n.xgain.xm2a_1.nsg13_lv_nmos[ids] * 5e3
set i2_ma = $&i2_ma
set x1_v = $&x1

ac dec 40 1meg 50g
let acs = mag(v(x2a) - v(x2b))
let asf = mag(v(outa) - v(outb)) / acs
meas ac a_cs find acs at=1meg
meas ac a_sf find asf at=1meg
let edge = a_cs / sqrt(2)
meas ac x2_pole_hz when acs=edge fall=1
let x2_pole_ghz = x2_pole_hz / 1e9
echo "a_cs = $&a_cs"
echo "a_sf = $&a_sf"
echo "x2_pole_ghz = $&x2_pole_ghz"
echo "i2_ma = $i2_ma"
echo "x1_v = $x1_v"
.endc
.end
