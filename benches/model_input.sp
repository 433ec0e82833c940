* tia_input loaded by tia_gain at the levels of the loop: two-port impedance of the input and x1
.include block.inc

vbias vdd_bias 0 {vdd}
vblock vdd_block 0 {vdd}
vload vdd_load 0 {vdd}
iref vdd_bias iref 100u
xblock vdd_bias vdd_block vdd_load iref ina inb x1a x1b block_input

* PROBES
* the feedback's DC current comes in with the probes
iina 0 ina dc {ifb_dc} ac 0
iinb 0 inb dc {ifb_dc} ac 0 180
ix1a 0 x1a dc 0 ac 0
ix1b 0 x1b dc 0 ac 0 180

.control
* LEVELS
op
let vin_v = (v(ina) + v(inb)) / 2
let vx1_v = (v(x1a) + v(x1b)) / 2
let idd_bias_ma = -1e3 * i(vbias)
let idd_block_ma = -1e3 * i(vblock)
let viref_v = v(iref)
echo "vin_v = $&vin_v"
echo "vx1_v = $&vx1_v"
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_block_ma = $&idd_block_ma"
echo "viref_v = $&viref_v"

* INPUT INJECTION
alter @iina[acmag] = 1
alter @iinb[acmag] = 1
ac dec 20 1meg 10g
wrdata input_from_in.txt v(ina) v(x1a)

* X1 INJECTION
alter @iina[acmag] = 0
alter @iinb[acmag] = 0
alter @ix1a[acmag] = 1
alter @ix1b[acmag] = 1
ac dec 20 1meg 10g
wrdata input_from_x1.txt v(ina) v(x1a)
.endc
.end
