* tia_gain loaded by tia_follower: x2 per volt at x1, and the x2 impedance
.include block.inc

vbias vdd_bias 0 {vdd}
vblock vdd_block 0 {vdd}
vload vdd_load 0 {vdd}
xblock vdd_bias vdd_block vdd_load x1a x1b x2a x2b outa outb block_gain
.include benches/model_loads.inc

* DRIVE
vx1a x1a 0 dc {vx1_dc} ac 1
vx1b x1b 0 dc {vx1_dc} ac 1 180
ix2a 0 x2a dc 0 ac 0
ix2b 0 x2b dc 0 ac 0 180

.control
* LEVELS
* vret takes the output level with the loads lifted, as the harness does.
alter rla 1e12
alter rlb 1e12
op
let vout_v = (v(outa) + v(outb)) / 2
alter vret dc = vout_v
set vout_level = $&vout_v
alter rla 250
alter rlb 250
op
let vx2_v = (v(x2a) + v(x2b)) / 2
let idd_block_ma = -1e3 * i(vblock)
echo "vx2_v = $&vx2_v"
echo "vout_v = $vout_level"
echo "idd_block_ma = $&idd_block_ma"

* X1 DRIVE
ac dec 20 1meg 10g
wrdata gain_from_x1.txt v(x2a) v(x2b)

* X2 INJECTION
alter @vx1a[acmag] = 0
alter @vx1b[acmag] = 0
alter @ix2a[acmag] = 1
alter @ix2b[acmag] = 1
ac dec 20 1meg 10g
wrdata gain_from_x2.txt v(x2a) v(x2b)
.endc
.end
