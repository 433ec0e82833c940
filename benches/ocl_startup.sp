* offset-loop state of tia_amp with tia_feedback and tia_ocl after the supply ramp
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref_supply vref 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vref iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 dc {vdd} pwl(0 0 {ramp} {vdd})
.include benches/harness.inc
.save v(outa) v(outb) @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids] @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]

.control
* QUIESCENT STATE
op
let trim_a_op = 10 * @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids]
let trim_b_op = 10 * @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]
set trim_a_idle = $&trim_a_op
set trim_b_idle = $&trim_b_op
let trim_ua = 1e6 * trim_a_op
echo "trim_idle_ua = $&trim_ua"
set error_most = 0
set dm_most = 0

* RAMPS
* Each read is 100 us after the ramp ends. tmax 50 ns gives about 2,000 steps
* for the 1 us ramp and 4,000 for the 100 us one.
foreach ramp_us 1 100
  alterparam ramp = {$ramp_us}u
  reset
  let read_at = ($ramp_us + 100) * 1u
  set read_at = $&read_at
  tran 50n $read_at 0 50n
  meas tran outa_end find v(outa) at=$read_at
  meas tran outb_end find v(outb) at=$read_at
  * the fingers are alike, so one stands for ten
  let trim_a = 10 * @n.xdut.xocl.xmtrima_1.nsg13_lv_nmos[ids]
  let trim_b = 10 * @n.xdut.xocl.xmtrimb_1.nsg13_lv_nmos[ids]
  meas tran trim_a_end find trim_a at=$read_at
  meas tran trim_b_end find trim_b at=$read_at
  let error_a = 100 * abs(trim_a_end / $trim_a_idle - 1)
  let error_b = 100 * abs(trim_b_end / $trim_b_idle - 1)
  let dm_mv = 1e3 * abs(outa_end - outb_end)
  echo "startup_trim_error_a_$ramp_us = $&error_a"
  echo "startup_trim_error_b_$ramp_us = $&error_b"
  echo "startup_dm_$ramp_us = $&dm_mv"
  if error_a gt $error_most
    set error_most = $&error_a
  end
  if error_b gt $error_most
    set error_most = $&error_b
  end
  if dm_mv gt $dm_most
    set dm_most = $&dm_mv
  end
end
echo "startup_trim_error_pct = $error_most"
echo "startup_dm_mv = $dm_most"
.endc
.end
