* output offset of tia_amp with tia_feedback under mismatch
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 0
.include benches/harness.inc

.control
* DC analysis
* signed, since the row takes its sigma about the mean
op
let vos_mv = 1e3 * (v(outa) - v(outb))
let vocm_mv = 1e3 * (v(outa) + v(outb)) / 2
echo "vos_mv = $&vos_mv"
echo "vocm_mv = $&vocm_mv"

* OFFSET LOOP ON
let vdd_level = v(vdd)
alter vocl_en dc = $&vdd_level
op
let vos_ocl_mv = 1e3 * (v(outa) - v(outb))
echo "vos_ocl_mv = $&vos_ocl_mv"
.endc
.end
