* tia supply ramp and power
.include cells/tia.spice
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice

* the reference has its own supply, so vdd carries the amplifier alone
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref_supply vref 0 dc {vdd} pwl(0 0 1u {vdd})
iref vref iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia
vocl_en ocl_en 0 dc {vdd} pwl(0 0 1u {vdd})
.include benches/harness.inc

.control
* RAMP
tran 1n 3u
let idd = -i(vdd)
meas tran idd_end find idd at=3u
meas tran vdd_end find v(vdd) at=3u
meas tran outa_end find v(outa) at=3u
meas tran outb_end find v(outb) at=3u
meas tran x1a_end find v(xdut.xamp.x1a) at=3u
meas tran x2a_end find v(xdut.xamp.x2a) at=3u
let power_mw = idd_end * vdd_end * 1e3
let vocm_v = (outa_end + outb_end) / 2
echo "power_mw = $&power_mw"
echo "vocm_v = $&vocm_v"
echo "x1a_v = $&x1a_end"
echo "x2a_v = $&x2a_end"
.endc
.end
