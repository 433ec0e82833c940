* offset-loop state of tia_amp with tia_feedback and tia_ocl after the supply ramp
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref_supply vref 0 dc {vdd} pwl(0 0 1u {vdd})
iref vref iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 dc {vdd} pwl(0 0 1u {vdd})
.include benches/harness.inc
.save v(outa) v(outb) @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids] @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]

.control
* RAMP
* tmax 50 ns over 101 us: about 2,000 steps
tran 50n 101u 0 50n
meas tran outa_end find v(outa) at=101u
meas tran outb_end find v(outb) at=101u
let dm_end_mv = 1e3 * abs(outa_end - outb_end)
set startup_dm = $&dm_end_mv
* the fingers are alike, so one stands for ten
let trim_a = 10 * @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids]
let trim_b = 10 * @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]
meas tran trim_a_end find trim_a at=101u
meas tran trim_b_end find trim_b at=101u
set trim_a_ramp = $&trim_a_end
set trim_b_ramp = $&trim_b_end

* QUIESCENT STATE
op
let trim_a = 10 * @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids]
let trim_b = 10 * @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]
let error_a = 100 * abs($trim_a_ramp / trim_a - 1)
let error_b = 100 * abs($trim_b_ramp / trim_b - 1)
let startup_trim_error_pct = error_a
if error_b gt error_a
  let startup_trim_error_pct = error_b
end
let trim_ua = 1e6 * trim_a
echo "trim_idle_ua = $&trim_ua"
echo "startup_trim_error_pct = $&startup_trim_error_pct"
echo "startup_dm_mv = $startup_dm"
.endc
.end
