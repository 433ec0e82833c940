* tia input noise with the photodiode's average current on ina, offset loop on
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
* a noiseless average current from its own bias, so the shot noise of the
* light itself stays out of the figure
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 0
iin inb ina dc 0 ac 1
.include benches/harness.inc

* DARK
.include benches/noise_level.ctl
.control
set in_dark = $in_level_parthz
echo "in_dark_parthz = $in_dark"
set rise_most = -1000

* 250 UA, THEN 1 MA
foreach level 250e-6 1e-3
  alter iphoto dc = $level
.endc
.include benches/noise_level.ctl
.control
  let rise = ($in_level_parthz ^ 2 - $in_dark ^ 2) * 1e-24 / (2 * 1.602177e-19 * $level)
  let level_ua = $level * 1e6
  echo "in_light_$&level_ua = $in_level_parthz"
  echo "noise_rise_$&level_ua = $&rise"
  if rise gt $rise_most
    set rise_most = $&rise
  end
end
echo "noise_rise_ratio = $rise_most"
.endc
.end
