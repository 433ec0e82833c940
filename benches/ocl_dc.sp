* tia DC residuals and monitor with the photodiode's average current on ina
.include cells/tia.spice
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia
vocl_en ocl_en 0 {vdd}

* PHOTODIODE
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 0
.include benches/harness.inc

.control
* DARK
op
let cm = (v(outa) + v(outb)) / 2
set cm_dark = $&cm

* MONITOR
set imon_worst = 0
foreach level 25e-6 100e-6 250e-6 1e-3
  alter iphoto dc = $level
  op
  let error = 100 * abs(10 * i(vmon_sense) - $level) / $level
  if error gt $imon_worst
    set imon_worst = $&error
  end
end

* 1 MA
let dm_residual_mv = 1e3 * abs(v(outa) - v(outb))
let cm_shift_mv = 1e3 * abs((v(outa) + v(outb)) / 2 - $cm_dark)
echo "dm_residual_mv = $&dm_residual_mv"
echo "cm_shift_mv = $&cm_shift_mv"
echo "imon_error_pct = $imon_worst"
.endc
.end
