* tia_follower into the loads and tia_feedback: output per volt at x2, and the output impedance
.include block.inc

vbias vdd_bias 0 {vdd}
vblock vdd_block 0 {vdd}
vload vdd_load 0 {vdd}
xblock vdd_bias vdd_block vdd_load x2a x2b outa outb block_follower
.include benches/model_loads.inc

* DRIVE
vx2a x2a 0 dc {vx2_dc} ac 1
vx2b x2b 0 dc {vx2_dc} ac 1 180
iouta 0 outa dc 0 ac 0
ioutb 0 outb dc 0 ac 0 180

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
let idd_block_ma = -1e3 * i(vblock)
echo "vout_v = $vout_level"
echo "idd_block_ma = $&idd_block_ma"

* X2 DRIVE
ac dec 20 1meg 10g
let input_current = -i(vx2a)
wrdata follower_from_x2.txt v(outa) input_current

* OUTPUT INJECTION
alter @vx2a[acmag] = 0
alter @vx2b[acmag] = 0
alter @iouta[acmag] = 1
alter @ioutb[acmag] = 1
ac dec 20 1meg 10g
wrdata follower_from_out.txt v(outa) v(outb)
.endc
.end
